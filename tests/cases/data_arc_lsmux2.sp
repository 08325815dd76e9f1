data_arc_lsmux2: amvel_lsmux2_1 passing a pulse on A0 or A1 with the other data input held

* the selected input pulses on ramps of 161 ps rail to rail, 96.6 ps from 20 % to 80 %
.param ramp=161p select=0 a0=0 a1=0 a0_pulse=1 a1_pulse=0
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
va0 a0 0 pwl(0 {a0*vdd} 5n {a0*vdd} {5n+ramp} {(a0+a0_pulse)*vdd} 25n {(a0+a0_pulse)*vdd} {25n+ramp} {a0*vdd})
va1 a1 0 pwl(0 {a1*vdd} 5n {a1*vdd} {5n+ramp} {(a1+a1_pulse)*vdd} 25n {(a1+a1_pulse)*vdd} {25n+ramp} {a1*vdd})
vs s 0 {select*vddh}
vsn sn 0 {(1-select)*vddh}
xdut a0 a1 s sn x vdd vddh 0 amvel_lsmux2_1
cload x 0 10f

.control
* A0 selected, A1 low then high
tran 1p 45n 0 5p
let half = v(vdd)[0] / 2
let rail = v(vddh)[0] / 2
meas tran a0_rise_1 trig v(a0) val=$&half rise=1 targ v(x) val=$&rail rise=1
meas tran a0_fall_1 trig v(a0) val=$&half fall=1 targ v(x) val=$&rail fall=1
destroy all
alterparam a1=1
reset
tran 1p 45n 0 5p
let half = v(vdd)[0] / 2
let rail = v(vddh)[0] / 2
meas tran a0_rise_2 trig v(a0) val=$&half rise=1 targ v(x) val=$&rail rise=1
meas tran a0_fall_2 trig v(a0) val=$&half fall=1 targ v(x) val=$&rail fall=1
destroy all

* A1 selected, A0 low then high
alterparam select=1
alterparam a0_pulse=0
alterparam a1_pulse=1
alterparam a1=0
reset
tran 1p 45n 0 5p
let half = v(vdd)[0] / 2
let rail = v(vddh)[0] / 2
meas tran a1_rise_1 trig v(a1) val=$&half rise=1 targ v(x) val=$&rail rise=1
meas tran a1_fall_1 trig v(a1) val=$&half fall=1 targ v(x) val=$&rail fall=1
destroy all
alterparam a0=1
reset
tran 1p 45n 0 5p
let half = v(vdd)[0] / 2
let rail = v(vddh)[0] / 2
meas tran a1_rise_2 trig v(a1) val=$&half rise=1 targ v(x) val=$&rail rise=1
meas tran a1_fall_2 trig v(a1) val=$&half fall=1 targ v(x) val=$&rail fall=1
.endc
.end
