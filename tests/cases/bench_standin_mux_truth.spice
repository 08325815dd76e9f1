* stand-in for amvel_lsmux2_1 that decodes the rows of Table II, with settable output levels,
* select faults, leakage of the disabled input into X, supply currents and a PA overshoot in core 1
.subckt amvel_lsmux2_1 A0 A1 S SN X VDD VDDH VSS
Xcore0 A0 NODE_B VDD VDDH VSS VSS standin_mux_core
Xcore1 A1 NODE_B VDD VDDH VSS over standin_mux_core

* rows: picked is 1 where A1 drives X
bs s_high VSS v = 1 / (1 + exp(-50 * (v(S) - 0.5 * v(VDDH))))
bpicked picked VSS v = {standin_select} * ({standin_swap} + (1 - 2 * {standin_swap}) * v(s_high))
ba0 a0_high VSS v = 1 / (1 + exp(-200 * (v(A0) - 0.5 * v(VDD))))
ba1 a1_high VSS v = 1 / (1 + exp(-200 * (v(A1) - 0.5 * v(VDD))))
bchosen chosen VSS v = (1 - v(picked)) * v(a0_high) + v(picked) * v(a1_high)
bother other VSS v = (1 - v(picked)) * v(a1_high) + v(picked) * v(a0_high)
blevel level VSS v = (1 - {standin_leak}) * v(chosen) + {standin_leak} * v(other)

bx X VSS v = v(VDDH) * ({standin_low} + ({standin_high} - {standin_low}) * v(level))
bnode_b NODE_B VSS v = v(VDDH) * (1 - v(level))

rleak VDDH VSS {standin_leak_ohm}
rcore VDD VSS {standin_core_leak_ohm}
vovershoot over VSS pwl(0 0 300n 0 302n {standin_overshoot} 306n 0 480n 0)
.ends

.subckt standin_mux_core A NODE_B VDD VDDH VSS OVER
binv INV_OUT VSS v = v(VDD) - v(A)
bnode_a NODE_A VSS v = v(VDDH)
rna NA VSS 1k
rnb NB VSS 1k
bpa PA VSS v = v(VDDH) + v(OVER)
.ends
