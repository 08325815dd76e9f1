* the sized thin stage with its input port on A, a core-supply input
.subckt sized_stage IN OUT VDD VSS wn=0.74u
XMI0 OUT IN VSS VSS sg13_lv_nmos w={wn} l=0.13u
XMI1 OUT IN VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends sized_stage

.subckt sub_sized_low A X VDD VDDH VSS
Xstage A X VDD VSS sized_stage wn=1u
XMN1 N1 X VSS VSS sg13_hv_nmos w=2u l=0.45u
XMP1 N1 VSS VDDH VDDH sg13_hv_pmos w=0.3u l=0.6u
.ends sub_sized_low
