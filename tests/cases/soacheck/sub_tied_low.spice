* the thin stage of sub_tied_high with its input on A instead
.include thin_parts.spice

.subckt sub_tied_low A X VDD VDDH VSS
XMN1 N1 A VSS VSS sg13_hv_nmos w=2u l=0.45u
XMP1 N1 VSS VDDH VDDH sg13_hv_pmos w=0.3u l=0.6u
Xstage A X VDD VSS thin_stage
.ends sub_tied_low
