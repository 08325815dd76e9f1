* a device line with a stray word after its parameters
.subckt garbled A X VDD VDDH VSS
XMN0 X A VSS VSS sg13_lv_nmos w=0.74u l=0.13u junk
XMP0 X A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends
