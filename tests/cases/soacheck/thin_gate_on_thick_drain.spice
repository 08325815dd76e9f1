* a thin gate on N1, which a thick PMOS pulls to VDDH through the stack
.subckt thin_gate_on_thick_drain A X VDD VDDH VSS
XMN1 N1 A FOOT VSS sg13_hv_nmos w=2u l=0.45u
XMN2 FOOT A VSS VSS sg13_hv_nmos w=2u l=0.45u
XMP1 N1 A VDDH VDDH sg13_hv_pmos w=0.3u l=0.6u
XMN3 X N1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP3 X N1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends
