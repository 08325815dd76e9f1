* amvel_lsgate_1: gated up-shifter, VDD to VDDH. X = A while EN = 0, ENB = 1, EN_MUX = 0,
* and X = 1 while EN = 1, ENB = 0, EN_MUX = 1.

.include ../common/amvel_gated_core.spice

.subckt amvel_lsgate_1 A EN ENB EN_MUX X VDD VDDH VSS
Xcore A NODE_B EN ENB EN_MUX VDD VDDH VSS amvel_gated_core

* output inverter
XMN3 X NODE_B VSS VSS sg13_hv_nmos w=2u l=0.45u
XMP3 X NODE_B VDDH VDDH sg13_hv_pmos w=1u l=0.4u

* keeper for the high-impedance row: holds a high NODE_B at VDDH while ENB is low
XMK1 NK ENB VDDH VDDH sg13_hv_pmos w=1u l=0.6u
XMK2 NODE_B X NK VDDH sg13_hv_pmos w=1u l=0.6u
.ends amvel_lsgate_1
