.subckt soa_mixed A VDD VDDH VSS
XMI0 AN A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMN1 N1 AN VSS VSS
+ sg13_hv_nmos w=1u l=0.45u
.ends
