* a thin gate on the output of a thick pull-up instance
.include thin_parts.spice

.subckt sub_output_high A X VDD VDDH VSS
Xpull A UP VDDH VSS thick_pullup
XMN3 X UP VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP3 X UP VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends sub_output_high
