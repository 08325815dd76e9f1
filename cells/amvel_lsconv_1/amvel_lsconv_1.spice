* amvel_lsconv_1: conventional cross-coupled up-shifter, VDD to VDDH

.subckt amvel_lsconv_1 A X VDD VDDH VSS
* input inverters, core supply: AN and AB are complementary, with edges of the inverters' own
* speed whatever the edge of A
XMI0 AN A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMI1 AN A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMI2 AB AN VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMI3 AB AN VDD VDD sg13_lv_pmos w=1.12u l=0.13u

* latch pull-downs, each turned on as the other turns off
XMN1 N1 AB VSS VSS sg13_hv_nmos w=6u l=0.45u
XMN2 N2 AN VSS VSS sg13_hv_nmos w=6u l=0.45u

* weak cross-coupled pull-ups
XMP1 N1 N2 VDDH VDDH sg13_hv_pmos w=0.3u l=0.6u
XMP2 N2 N1 VDDH VDDH sg13_hv_pmos w=0.3u l=0.6u

* output inverter
XMN3 X N1 VSS VSS sg13_hv_nmos w=2u l=0.45u
XMP3 X N1 VDDH VDDH sg13_hv_pmos w=1u l=0.4u
.ends
