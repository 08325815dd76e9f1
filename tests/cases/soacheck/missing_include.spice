* includes a file that is not there
.include nowhere.spice

.subckt missing_include A X VDD VDDH VSS
XMN0 X A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends
