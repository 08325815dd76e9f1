* a sized thin stage whose input port is tied to N1, which XMP1 pulls to VDDH; the stage's
* parameters must not be read as ports
.subckt sized_stage IN OUT VDD VSS wn=0.74u
XMI0 OUT IN VSS VSS sg13_lv_nmos w={wn} l=0.13u
XMI1 OUT IN VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends sized_stage

.subckt sub_sized_high A X VDD VDDH VSS
XMN1 N1 A VSS VSS sg13_hv_nmos w=2u l=0.45u
XMP1 N1 VSS VDDH VDDH sg13_hv_pmos w=0.3u l=0.6u
Xstage N1 X VDD VSS sized_stage wn=1u
.ends sub_sized_high
