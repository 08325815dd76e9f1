* each gate is a pin of its own, with no other terminal on its net
.subckt split A B Y VDD VSS
XM0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XM1 Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends
