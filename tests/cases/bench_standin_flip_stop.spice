* stand-in for amvel_lsconv_1 that shifts above a fixed input level like bench_standin_flip.spice.
* While VDD lies inside a window, an ideal switch drives its own control from 40 ns on, with
* nothing to slow the loop, so the transient stops on a time step too small.
.subckt amvel_lsconv_1 A X VDD VDDH VSS
bx X VSS v = v(VDDH) / (1 + exp(-200 * (v(A) - {standin_trip})))
rpull VDD S 1k
sloop S VSS C VSS loop
bc C VSS v = (v(VDD) > {standin_stop_low} && v(VDD) < {standin_stop_high} && time > 40n && v(S) > v(VDD) / 2) ? 1 : 0
.model loop sw vt=0.5 vh=0.1 ron=1 roff=1g
.ends
