* amvel_lsmux2_1: level-shifting 2:1 mux, VDD to VDDH. X = A0 while S = 0, SN = 1, and
* X = A1 while S = 1, SN = 0. Two gated cores share NODE_B; the disabled core leaves NODE_B
* in its high-impedance state. Both EN_MUX inputs are tied to VSS. The cores' T5 is 0.36 um
* wide against amvel_lsgate_1's 0.3 um, so that it charges the shared NODE_B, with the
* deselected core's NB hanging on it, inside the speed row.

.include ../common/amvel_gated_core.spice

.subckt amvel_lsmux2_1 A0 A1 S SN X VDD VDDH VSS
Xcore0 A0 NODE_B S SN VSS VDD VDDH VSS amvel_gated_core t5_w=0.36u
Xcore1 A1 NODE_B SN S VSS VDD VDDH VSS amvel_gated_core t5_w=0.36u

* output inverter, the x1 strength of amvel_lsgate_1
XMN3 X NODE_B VSS VSS sg13_hv_nmos w=2u l=0.45u
XMP3 X NODE_B VDDH VDDH sg13_hv_pmos w=1u l=0.4u
.ends amvel_lsmux2_1
