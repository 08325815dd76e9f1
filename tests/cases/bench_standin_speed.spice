* stand-in for amvel_lsconv_1: A through two delay lines, joined as AND or as OR
.subckt amvel_lsconv_1 A X VDD VDDH VSS
tearly A VSS early VSS z0=50 td={standin_early}
rearly early VSS 50
tlate A VSS late VSS z0=50 td={standin_late}
rlate late VSS 50
bearly early_high VSS v = 1 / (1 + exp(-200 * (v(early) - 0.5 * v(VDD))))
blate late_high VSS v = 1 / (1 + exp(-200 * (v(late) - 0.5 * v(VDD))))
bx X VSS v = v(VDDH) * ((1 - {standin_or}) * v(early_high) * v(late_high) + {standin_or} * (1 - (1 - v(early_high)) * (1 - v(late_high))))
.ends
