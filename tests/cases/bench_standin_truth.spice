* stand-in for amvel_lsconv_1 with settable output levels, leakage and an N1 overshoot
.subckt amvel_lsconv_1 A X VDD VDDH VSS
bx X VSS v = v(VDDH) * ({standin_low} + ({standin_high} - {standin_low}) / (1 + exp(-200 * {standin_sense} * (v(A) - 0.5 * v(VDD)))))
rleak VDDH VSS {standin_leak_ohm}
ban AN VSS v = v(VDD) - v(A)
bab AB VSS v = v(A)
vovershoot over VSS pwl(0 0 90n 0 92n {standin_overshoot} 96n 0 120n 0)
bn1 N1 VSS v = v(VDDH) + v(over)
rn2 N2 VSS 1k
.ends
