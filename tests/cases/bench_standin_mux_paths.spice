* stand-in for amvel_lsmux2_1: each data input through its own delay line to a trip level, X from
* the path that S selects. A path takes its second delay while the other data input is high.
.subckt amvel_lsmux2_1 A0 A1 S SN X VDD VDDH VSS
tpath0 A0 VSS late0 VSS z0=50 td={standin_delay0}
rlate0 late0 VSS 50
tpath0_other_high A0 VSS late0_other_high VSS z0=50 td={standin_delay0_other_high}
rlate0_other_high late0_other_high VSS 50
tpath1 A1 VSS late1 VSS z0=50 td={standin_delay1}
rlate1 late1 VSS 50
tpath1_other_high A1 VSS late1_other_high VSS z0=50 td={standin_delay1_other_high}
rlate1_other_high late1_other_high VSS 50

ba0 a0_high VSS v = 1 / (1 + exp(-200 * (v(A0) - 0.5 * v(VDD))))
ba1 a1_high VSS v = 1 / (1 + exp(-200 * (v(A1) - 0.5 * v(VDD))))
barrive0 arrive0 VSS v = (1 - v(a1_high)) * v(late0) + v(a1_high) * v(late0_other_high)
barrive1 arrive1 VSS v = (1 - v(a0_high)) * v(late1) + v(a0_high) * v(late1_other_high)
bhigh0 high0 VSS v = 1 / (1 + exp(-200 * (v(arrive0) - {standin_trip0})))
bhigh1 high1 VSS v = 1 / (1 + exp(-200 * (v(arrive1) - {standin_trip1})))

bs s_high VSS v = 1 / (1 + exp(-50 * (v(S) - 0.5 * v(VDDH))))
bx X VSS v = v(VDDH) * ((1 - v(s_high)) * v(high0) + v(s_high) * v(high1))
bnode_b NODE_B VSS v = v(VDDH) - v(X)
.ends
