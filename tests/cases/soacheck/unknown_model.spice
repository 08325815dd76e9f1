* a device of a model from no kit on this machine
.subckt unknown_model A X VDD VDDH VSS
XMN0 X A VSS VSS nokit_nmos w=0.74u l=0.13u
XMP0 X A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends
