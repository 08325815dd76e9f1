.subckt soa_pair A VDD VDDH VSS
XMN1 N1 A VSS VSS sg13_hv_nmos w=1u l=0.45u
XMN2 N2 A VSS VSS sg13_hv_nmos w=1u l=0.45u
.ends
