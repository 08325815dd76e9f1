select_arc_lsmux2: amvel_lsmux2_1 moving from A0 to A1 and back with S and SN switching together

* S and SN switch together on ramps of 161 ps rail to rail, 96.6 ps from 20 % to 80 %
.param ramp=161p a0=1 a1=0
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
va0 a0 0 {a0*vdd}
va1 a1 0 {a1*vdd}
vs s 0 pwl(0 0 5n 0 {5n+ramp} {vddh} 25n {vddh} {25n+ramp} 0)
vsn sn 0 pwl(0 {vddh} 5n {vddh} {5n+ramp} 0 25n 0 {25n+ramp} {vddh})
xdut a0 a1 s sn x vdd vddh 0 amvel_lsmux2_1
cload x 0 10f

.control
* with A0 = 1 and A1 = 0, X falls as S rises and rises as S falls
tran 1p 45n 0 5p
let half = v(vddh)[0] / 2
meas tran s_rise_x_fall_1 trig v(s) val=$&half rise=1 targ v(x) val=$&half fall=1
meas tran s_fall_x_rise_1 trig v(s) val=$&half fall=1 targ v(x) val=$&half rise=1
meas tran sn_fall_x_fall_1 trig v(sn) val=$&half fall=1 targ v(x) val=$&half fall=1
meas tran sn_rise_x_rise_1 trig v(sn) val=$&half rise=1 targ v(x) val=$&half rise=1
destroy all

* with A0 = 0 and A1 = 1, X rises as S rises and falls as S falls
alterparam a0=0
alterparam a1=1
reset
tran 1p 45n 0 5p
let half = v(vddh)[0] / 2
meas tran s_rise_x_rise_2 trig v(s) val=$&half rise=1 targ v(x) val=$&half rise=1
meas tran s_fall_x_fall_2 trig v(s) val=$&half fall=1 targ v(x) val=$&half fall=1
meas tran sn_fall_x_rise_2 trig v(sn) val=$&half fall=1 targ v(x) val=$&half rise=1
meas tran sn_rise_x_fall_2 trig v(sn) val=$&half rise=1 targ v(x) val=$&half fall=1
.endc
.end
