* deliberately broken: a width with no number
.subckt inv A Y VDD VSS
XM0 Y A VSS VSS sg13_lv_nmos w=u l=0.13u
.ends
