* a stacked stage, included by with_core.spice
.subckt stage IN OUT VDD VSS
XM1 OUT IN FOOT VSS sg13_lv_nmos w=0.5u l=0.13u
XM3 FOOT IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XM2 OUT IN VDD VDD sg13_lv_pmos w=0.8u l=0.13u
.ends stage
