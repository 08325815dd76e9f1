truth_lsconv1: amvel_lsconv_1 truth table, settled supply current and device voltages

* 100 ps from 20% to 80%, so 167 ps rail to rail
.param edge=166.67p
* the Liberty's max_transition, 2.5074 ns from 20% to 80%, so 4.179 ns rail to rail
.param slow=4.179n

* A rises and falls with fast edges, then from 120 ns with slow ones

vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
vvss vss 0 0
va a 0 pwl(0 0 40n 0 {40n+edge} {vdd} 80n {vdd} {80n+edge} 0 120n 0 {120n+slow} {vdd} 160n {vdd} {160n+slow} 0 200n 0)
xdut a x vdd vddh vss amvel_lsconv_1

.control
set wr_singlescale
set wr_vecnames
tran 10p 200n 0 20p

* settled states: A low from the start, high after each rise, low after each fall
meas tran x_start find v(x) at=39n
meas tran x_high find v(x) at=79n
meas tran x_low find v(x) at=119n
meas tran x_slow_high find v(x) at=159n
meas tran x_slow_low find v(x) at=199n

* averaged, because trapezoidal ringing leaves microamps on the instantaneous supply current
meas tran idd_start avg i(vvdd) from=29n to=39n
meas tran idd_high avg i(vvdd) from=69n to=79n
meas tran idd_low avg i(vvdd) from=109n to=119n
meas tran iddh_start avg i(vvddh) from=29n to=39n
meas tran iddh_high avg i(vvddh) from=69n to=79n
meas tran iddh_low avg i(vvddh) from=109n to=119n
meas tran idd_slow_high avg i(vvdd) from=149n to=159n
meas tran idd_slow_low avg i(vvdd) from=189n to=199n
meas tran iddh_slow_high avg i(vvddh) from=149n to=159n
meas tran iddh_slow_low avg i(vvddh) from=189n to=199n

let rail = vddh[0]
let wrong = (x_start gt 0.1 * rail) + (x_high lt 0.9 * rail) + (x_low gt 0.1 * rail) + (x_slow_high lt 0.9 * rail) + (x_slow_low gt 0.1 * rail)
let hungry_start = (abs(idd_start) gt 1e-6) or (abs(iddh_start) gt 1e-6)
let hungry_high = (abs(idd_high) gt 1e-6) or (abs(iddh_high) gt 1e-6)
let hungry_low = (abs(idd_low) gt 1e-6) or (abs(iddh_low) gt 1e-6)
let hungry_slow_high = (abs(idd_slow_high) gt 1e-6) or (abs(iddh_slow_high) gt 1e-6)
let hungry_slow_low = (abs(idd_slow_low) gt 1e-6) or (abs(iddh_slow_low) gt 1e-6)
let mismatches = wrong + hungry_start + hungry_high + hungry_low + hungry_slow_high + hungry_slow_low
print mismatches

wrdata soa_waves.txt v(a) v(x) v(vdd) v(vddh) v(vss) v(xdut.an) v(xdut.ab) v(xdut.n1) v(xdut.n2)
.endc
.end
