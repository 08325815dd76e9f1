* the input port of a thin stage tied to N1, which XMP1 pulls to VDDH
.include thin_parts.spice

.subckt sub_tied_high A X VDD VDDH VSS
XMN1 N1 A VSS VSS sg13_hv_nmos w=2u l=0.45u
XMP1 N1 VSS VDDH VDDH sg13_hv_pmos w=0.3u l=0.6u
Xstage N1 X VDD VSS thin_stage
.ends sub_tied_high
