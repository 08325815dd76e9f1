* stand-in for amvel_lsmux2_1 with X alone: no NODE_B and no core nets for the bench to probe
.subckt amvel_lsmux2_1 A0 A1 S SN X VDD VDDH VSS
bs s_high VSS v = 1 / (1 + exp(-50 * (v(S) - 0.5 * v(VDDH))))
ba0 a0_high VSS v = 1 / (1 + exp(-200 * (v(A0) - 0.5 * v(VDD))))
ba1 a1_high VSS v = 1 / (1 + exp(-200 * (v(A1) - 0.5 * v(VDD))))
bx X VSS v = v(VDDH) * ((1 - v(s_high)) * v(a0_high) + v(s_high) * v(a1_high))
.ends
