* stand-in for amvel_lsconv_1 that trips like bench_standin_threshold.spice, with an ideal switch
* that drives its own control from a set time on and nothing to slow the loop, so the transient
* stops there on a time step too small
.subckt amvel_lsconv_1 A X VDD VDDH VSS
sup X VDDH A VSS trip
rdown X VSS 100k
.model trip sw vt=0.6 vh=0.1 ron=1 roff=1e12
rpull VDD S 1k
sloop S VSS C VSS loop
bc C VSS v = (time > {standin_stop} && v(S) > v(VDD) / 2) ? 1 : 0
.model loop sw vt=0.5 vh=0.1 ron=1 roff=1g
.ends
