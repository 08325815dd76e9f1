control_arc_lsgate1: amvel_lsgate_1 leaving and entering the gated state with A low

* EN, ENB and EN_MUX switch together on ramps of 161 ps rail to rail, 96.6 ps from 20 % to 80 %
.param ramp=161p
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
va a 0 0
ven en 0 pwl(0 {vddh} 5n {vddh} {5n+ramp} 0 25n 0 {25n+ramp} {vddh})
venb enb 0 pwl(0 0 5n 0 {5n+ramp} {vddh} 25n {vddh} {25n+ramp} 0)
venm en_mux 0 pwl(0 {vddh} 5n {vddh} {5n+ramp} 0 25n 0 {25n+ramp} {vddh})
xdut a en enb en_mux x vdd vddh 0 amvel_lsgate_1
cload x 0 10f

.tran 1p 45n 0 5p
.meas tran en_fall trig v(en) val={vddh/2} fall=1 targ v(x) val={vddh/2} fall=1
.meas tran en_rise trig v(en) val={vddh/2} rise=1 targ v(x) val={vddh/2} rise=1
.end
