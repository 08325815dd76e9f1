.subckt soa_nested A VDD VDDH VSS
XMN2 N2 A VSS VSS sg13_hv_nmos w=1u l=0.45u
Xagain A VDD VDDH VSS soa_nested
.ends
