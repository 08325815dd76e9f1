* included by the sub_* cases: a thin inverter two levels down, and a thick pull-up
.subckt thin_inverter IN OUT VDD VSS
XMI0 OUT IN VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMI1 OUT IN VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends thin_inverter

.subckt thin_stage IN OUT VDD VSS
Xinv IN OUT VDD VSS thin_inverter
.ends thin_stage

.subckt thick_pullup IN OUT VDDH VSS
XMN0 OUT IN VSS VSS sg13_hv_nmos w=2u l=0.45u
XMP0 OUT VSS VDDH VDDH sg13_hv_pmos w=0.3u l=0.6u
.ends thick_pullup
