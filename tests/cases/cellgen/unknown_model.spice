* a device model that the kit does not have
.subckt inv A Y VDD VSS
XM0 Y A VSS VSS nokit_nmos w=1u l=0.13u
.ends
