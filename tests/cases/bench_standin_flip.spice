* stand-in for amvel_lsconv_1 whose X follows A only above a fixed input level
.subckt amvel_lsconv_1 A X VDD VDDH VSS
bx X VSS v = v(VDDH) / (1 + exp(-200 * (v(A) - {standin_trip})))
.ends
