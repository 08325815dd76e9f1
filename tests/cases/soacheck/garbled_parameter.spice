* a subcircuit parameter without a value
.subckt garbled_parameter A X VDD VDDH VSS wn=
XMN0 X A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends garbled_parameter
