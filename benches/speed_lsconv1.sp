speed_lsconv1: amvel_lsconv_1 delay from A to X

* 100 ps from 20% to 80%, so 167 ps rail to rail
.param edge=166.67p

vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
va a 0 pwl(0 0 2n 0 {2n+edge} {vdd} 22n {vdd} {22n+edge} 0 42n 0)
xdut a x vdd vddh 0 amvel_lsconv_1
cload x 0 10f

.tran 1p 42n 0 5p
.meas tran tp_rise trig v(a) val={vdd/2} rise=1 targ v(x) val={vddh/2} rise=1
.meas tran tp_fall trig v(a) val={vdd/2} fall=1 targ v(x) val={vddh/2} fall=1
.meas tran tp_max_ps param='max(tp_rise, tp_fall) * 1e12'
.end
