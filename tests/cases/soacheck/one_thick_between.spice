* a thin inverter on the gate of a thick NMOS pulled up from VDDH; XMN2 ties VDD to the
* VDDH side as T2 of the gated core does
.subckt one_thick_between A X VDD VDDH VSS
XMI0 AN A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMI1 AN A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMN1 X AN VSS VSS sg13_hv_nmos w=2u l=0.45u
XMP1 X VSS VDDH VDDH sg13_hv_pmos w=0.3u l=0.6u
XMN2 VDD A X VSS sg13_hv_nmos w=0.3u l=0.45u
.ends
