* chain_forward.spice with its device lines in reverse order
.subckt chain A X VDD VDDH VSS
XMI0 X N3 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMN3 N3 A VSS VSS sg13_hv_nmos w=2u l=0.45u
XMN2 N2 A N3 VSS sg13_hv_nmos w=2u l=0.45u
XMN1 N1 A N2 VSS sg13_hv_nmos w=2u l=0.45u
XMP1 N1 A VDDH VDDH sg13_hv_pmos w=0.3u l=0.6u
.ends
