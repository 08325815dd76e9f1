* a thin device split over continuation lines, its bulk on VDDH
.subckt continued A X VDD VDDH VSS
XMP0 X A VDD
* the bulk follows
+ VDDH sg13_lv_pmos
+ w=1.12u l=0.13u
.ends
