.subckt soa_half IN Y VDD VDDH VSS
XMN1 N1 IN VSS VSS sg13_hv_nmos w=1u l=0.45u
XMN3 Y N1 VSS VSS sg13_hv_nmos w=1u l=0.45u
.ends
