* VDDH misspelt in the port list, so no net can reach it
.subckt no_high_port A X VDD VDDHH VSS
XMP0 X A VDDHH VDDHH sg13_lv_pmos w=1.12u l=0.13u
.ends
