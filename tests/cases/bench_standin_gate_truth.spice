* stand-in for amvel_lsgate_1 that decodes the rows of Table I, with settable output levels,
* gating, supply currents, a NODE_A overshoot and an NA dip below VSS while ENB is low after
* falling with A high. The high-impedance row keeps the level that X had on entry and droops
* from it towards the other rail.
.subckt amvel_lsgate_1 A EN ENB EN_MUX X VDD VDDH VSS
Xcore A NODE_B EN ENB EN_MUX VDD VDDH VSS standin_gated_core

* rows
ben en_high VSS v = 1 / (1 + exp(-50 * (v(EN) - 0.5 * v(VDDH))))
benb enb_high VSS v = 1 / (1 + exp(-50 * (v(ENB) - 0.5 * v(VDDH))))
bmux mux_high VSS v = 1 / (1 + exp(-50 * (v(EN_MUX) - 0.5 * v(VDDH))))
benabled enabled VSS v = (1 - v(en_high)) * v(enb_high) * (1 - v(mux_high))
bgated gated VSS v = v(en_high) * (1 - v(enb_high)) * v(mux_high)
bfloating floating VSS v = v(en_high) * (1 - v(enb_high)) * (1 - v(mux_high))
ba a_high VSS v = 1 / (1 + exp(-200 * {standin_sense} * (v(A) - 0.5 * v(VDD))))

* time in the high-impedance row, 1 V a ns, cleared in every other row
bsince VSS since i = 1m * v(floating) - 1m * (1 - v(floating)) * v(since)
csince since VSS 1p

* level of X as a share of VDDH, followed within 1 ns and frozen in the high-impedance row
bkept VSS kept i = 1m * (1 - v(floating)) * (v(X) / v(VDDH) - v(kept))
ckept kept VSS 1p

* X reaches its full droop 19 ns into the high-impedance row
bx X VSS v = v(VDDH) * (v(enabled) * ({standin_low} + ({standin_high} - {standin_low}) * v(a_high))
+ + v(gated) * ({standin_low} + ({standin_high} - {standin_low}) * ({standin_gating} + (1 - {standin_gating}) * v(a_high)))
+ + v(floating) * (v(kept) + {standin_droop} * (1 - 2 * v(kept)) * min(v(since) / 19, 1)))

rnode_b NODE_B VSS 1k
rnk NK VSS 1k
rleak VDDH VSS {standin_leak_ohm}
rcore VDD VSS {standin_core_leak_ohm}
bfloat_leak VDDH VSS i = {standin_floating_amp} * v(floating)
.ends

.subckt standin_gated_core A NODE_B EN ENB EN_MUX VDD VDDH VSS
binv INV_OUT VSS v = v(VDD) - v(A)
vovershoot over VSS pwl(0 0 250n 0 252n {standin_overshoot} 256n 0 300n 0)
bnode_a NODE_A VSS v = v(VDDH) + v(over)
rnb NB VSS 1k
rpa PA VSS 1k

* NA dips while ENB is low, if A was high as ENB fell
benb enb_high VSS v = 1 / (1 + exp(-50 * (v(ENB) - 0.5 * v(VDDH))))
ba a_high VSS v = 1 / (1 + exp(-200 * (v(A) - 0.5 * v(VDD))))
bentered VSS entered i = 1m * v(enb_high) * (v(a_high) - v(entered))
centered entered VSS 1p
bna NA VSS v = -{standin_na_dip} * v(entered) * (1 - v(enb_high))
.ends
