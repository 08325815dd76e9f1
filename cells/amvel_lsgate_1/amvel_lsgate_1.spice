* amvel_lsgate_1: gated up-shifter, VDD to VDDH. X = A while EN = 0, ENB = 1, EN_MUX = 0,
* and X = 1 while EN = 1, ENB = 0, EN_MUX = 1.

.include ../common/amvel_gated_core.spice

.subckt amvel_lsgate_1 A EN ENB EN_MUX X VDD VDDH VSS
Xcore A NODE_B EN ENB EN_MUX VDD VDDH VSS amvel_gated_core

* output inverter
XMN3 X NODE_B VSS VSS sg13_hv_nmos w=2u l=0.45u
XMP3 X NODE_B VDDH VDDH sg13_hv_pmos w=1u l=0.4u

* keeper for the high-impedance row: NK is the inverse of X, and the transmission gate XMK1,
* XMK4 ties it back to NODE_B while EN is high and ENB low. NK is driven in every state.
XMK2 NK X VDDH VDDH sg13_hv_pmos w=0.3u l=0.6u
XMK3 NK X VSS VSS sg13_hv_nmos w=0.3u l=0.6u
XMK1 NODE_B ENB NK VDDH sg13_hv_pmos w=0.3u l=0.6u
XMK4 NODE_B EN NK VSS sg13_hv_nmos w=0.3u l=0.6u
.ends amvel_lsgate_1
