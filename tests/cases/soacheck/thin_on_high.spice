* a thin inverter run from VDDH
.subckt thin_on_high A X VDD VDDH VSS
XMN0 X A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP0 X A VDDH VDDH sg13_lv_pmos w=1.12u l=0.13u
.ends
