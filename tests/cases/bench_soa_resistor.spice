.subckt soa_resistor A VDD VDDH VSS
XMN1 N1 A VSS VSS sg13_hv_nmos w=1u l=0.45u
XR1 N1 VDDH rsil w=0.5u l=2u
.ends
