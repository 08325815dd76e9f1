threshold_lsconv1_dc: amvel_lsconv_1 DC sweeps of A, up from 0 and down from VDD

.csparam top={vdd}

vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
va a 0 0
xdut a x vdd vddh 0 amvel_lsconv_1

* the latch keeps its state from one sweep point to the next, so each sweep starts where it has one
.control
set wr_singlescale
set wr_vecnames
dc va 0 $&top 0.5m
wrdata sweep_up.txt v(x) v(xdut.n2)
dc va $&top 0 -0.5m
wrdata sweep_down.txt v(x) v(xdut.n2)
.endc
.end
