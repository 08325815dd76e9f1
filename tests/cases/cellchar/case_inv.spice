* case_inv: thin-oxide inverter standing in for an extracted netlist
.subckt case_inv A Y VDD VSS
XM1 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XM2 Y A VDD VDD sg13_lv_pmos w=0.8u l=0.13u
Cw0 Y VSS 0.5f
.ends case_inv
