* stand-in for amvel_lsmux2_1: X follows the data input that S alone selects, through a linear
* ramp with the select's edge and then an RC of standin_tau, between standin_low and
* standin_high of VDDH. SN is ignored, so X moves on the S edge of each overlap case.
.subckt amvel_lsmux2_1 A0 A1 S SN X VDD VDDH VSS
bshare share VSS v = min(max(v(S) / v(VDDH), 0), 1)
bdata data VSS v = (1 - v(share)) * v(A0) / v(VDD) + v(share) * v(A1) / v(VDD)
bdrive drive VSS v = v(VDDH) * ({standin_low} + ({standin_high} - {standin_low}) * v(data))
rsettle drive slow 1k
csettle slow VSS {standin_tau / 1k}
ex X VSS slow VSS 1
.ends
