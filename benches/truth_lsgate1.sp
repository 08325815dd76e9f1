truth_lsgate1: amvel_lsgate_1 truth table, settled supply current and device voltages

* 100 ps from 20% to 80%, so 167 ps rail to rail
.param edge=166.67p
* the Liberty's max_transition, 2.5074 ns from 20% to 80%, so 4.179 ns rail to rail
.param slow=4.179n

* enabled with both edges of A, gated with both edges of A, enabled again with A low and the
* high-impedance row from 280 ns with A toggling at 100 MHz, then the gated row from 320 ns and
* the high-impedance row from 360 ns, both entered from the enabled row with A high. ENB then
* falls while T4 is off, so only T12 keeps NA from being coupled below VSS. From 380 ns A rises and
* falls with slow edges, enabled from 380 ns and gated from 480 ns.
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
vvss vss 0 0
va a 0 pwl(0 0 40n 0 {40n+edge} {vdd} 80n {vdd} {80n+edge} 0 160n 0 {160n+edge} {vdd} 200n {vdd} {200n+edge} 0
+ 281n 0 {281n+edge} {vdd} 286n {vdd} {286n+edge} 0 291n 0 {291n+edge} {vdd}
+ 361n {vdd} {361n+edge} 0 366n 0 {366n+edge} {vdd} 371n {vdd} {371n+edge} 0 380n 0
+ 400n 0 {400n+slow} {vdd} 440n {vdd} {440n+slow} 0 500n 0 {500n+slow} {vdd} 540n {vdd} {540n+slow} 0 580n 0)
ven en 0 pwl(0 0 120n 0 {120n+edge} {vddh} 240n {vddh} {240n+edge} 0 280n 0 {280n+edge} {vddh}
+ 300n {vddh} {300n+edge} 0 320n 0 {320n+edge} {vddh} 340n {vddh} {340n+edge} 0 360n 0 {360n+edge} {vddh} 380n {vddh}
+ {380n+edge} 0 480n 0 {480n+edge} {vddh} 580n {vddh})
venb enb 0 pwl(0 {vddh} 120n {vddh} {120n+edge} 0 240n 0 {240n+edge} {vddh} 280n {vddh} {280n+edge} 0
+ 300n 0 {300n+edge} {vddh} 320n {vddh} {320n+edge} 0 340n 0 {340n+edge} {vddh} 360n {vddh} {360n+edge} 0 380n 0
+ {380n+edge} {vddh} 480n {vddh} {480n+edge} 0 580n 0)
ven_mux en_mux 0 pwl(0 0 120n 0 {120n+edge} {vddh} 240n {vddh} {240n+edge} 0
+ 320n 0 {320n+edge} {vddh} 340n {vddh} {340n+edge} 0 480n 0 {480n+edge} {vddh} 580n {vddh})
xdut a en enb en_mux x vdd vddh vss amvel_lsgate_1

.control
set wr_singlescale
set wr_vecnames
tran 10p 580n 0 20p

* enabled: X follows A
meas tran x_start find v(x) at=39n
meas tran x_high find v(x) at=79n
meas tran x_low find v(x) at=119n

* gated: X stays high through each edge of A
meas tran x_gated min v(x) from=149n to=160n
meas tran x_gated_rise min v(x) from=160n to=200n
meas tran x_gated_fall min v(x) from=200n to=240n

* enabled again, which leaves NODE_B high for the next row
meas tran x_back find v(x) at=279n

* high impedance: X must hold its level for the whole row
meas tran x_held max v(x) from=280n to=300n

* enabled with A high, then the gated and high-impedance rows, each watched from its edge because
* X is high on entry
meas tran x_released find v(x) at=319n
meas tran x_gated_high min v(x) from=320n to=340n
meas tran x_back_high find v(x) at=359n
meas tran x_held_high min v(x) from=360n to=380n

* slow edges of A, enabled and then gated
meas tran x_slow_released find v(x) at=399n
meas tran x_slow_high find v(x) at=439n
meas tran x_slow_low find v(x) at=479n
meas tran x_gated_slow min v(x) from=499n to=580n

* Every current is averaged, because trapezoidal ringing leaves microamps on the instantaneous
* supply current. Each window starts at least 5 ns after the last edge. The high-impedance rows
* are not held past 20 ns, so their windows are the last 3 ns.
meas tran idd_start avg i(vvdd) from=29n to=39n
meas tran idd_high avg i(vvdd) from=69n to=79n
meas tran idd_low avg i(vvdd) from=109n to=119n
meas tran idd_gated avg i(vvdd) from=149n to=159n
meas tran idd_gated_rise avg i(vvdd) from=189n to=199n
meas tran idd_gated_fall avg i(vvdd) from=229n to=239n
meas tran idd_back avg i(vvdd) from=269n to=279n
meas tran idd_held avg i(vvdd) from=297n to=300n
meas tran idd_released avg i(vvdd) from=309n to=319n
meas tran idd_gated_high avg i(vvdd) from=329n to=339n
meas tran idd_back_high avg i(vvdd) from=349n to=359n
meas tran idd_held_high avg i(vvdd) from=377n to=380n
meas tran idd_slow_released avg i(vvdd) from=389n to=399n
meas tran idd_slow_high avg i(vvdd) from=429n to=439n
meas tran idd_slow_low avg i(vvdd) from=469n to=479n
meas tran idd_gated_slow avg i(vvdd) from=489n to=499n
meas tran idd_gated_slow_rise avg i(vvdd) from=529n to=539n
meas tran idd_gated_slow_fall avg i(vvdd) from=569n to=579n
meas tran iddh_start avg i(vvddh) from=29n to=39n
meas tran iddh_high avg i(vvddh) from=69n to=79n
meas tran iddh_low avg i(vvddh) from=109n to=119n
meas tran iddh_gated avg i(vvddh) from=149n to=159n
meas tran iddh_gated_rise avg i(vvddh) from=189n to=199n
meas tran iddh_gated_fall avg i(vvddh) from=229n to=239n
meas tran iddh_back avg i(vvddh) from=269n to=279n
meas tran iddh_held avg i(vvddh) from=297n to=300n
meas tran iddh_released avg i(vvddh) from=309n to=319n
meas tran iddh_gated_high avg i(vvddh) from=329n to=339n
meas tran iddh_back_high avg i(vvddh) from=349n to=359n
meas tran iddh_held_high avg i(vvddh) from=377n to=380n
meas tran iddh_slow_released avg i(vvddh) from=389n to=399n
meas tran iddh_slow_high avg i(vvddh) from=429n to=439n
meas tran iddh_slow_low avg i(vvddh) from=469n to=479n
meas tran iddh_gated_slow avg i(vvddh) from=489n to=499n
meas tran iddh_gated_slow_rise avg i(vvddh) from=529n to=539n
meas tran iddh_gated_slow_fall avg i(vvddh) from=569n to=579n

let rail = vddh[0]
let wrong_enabled = (x_start gt 0.1 * rail) + (x_high lt 0.9 * rail) + (x_low gt 0.1 * rail) + (x_back gt 0.1 * rail) + (x_released lt 0.9 * rail) + (x_back_high lt 0.9 * rail)
let wrong_gated = (x_gated lt 0.9 * rail) + (x_gated_rise lt 0.9 * rail) + (x_gated_fall lt 0.9 * rail) + (x_gated_high lt 0.9 * rail)
let wrong_held = (x_held gt 0.1 * rail) + (x_held_high lt 0.9 * rail)
let wrong_slow = (x_slow_released gt 0.1 * rail) + (x_slow_high lt 0.9 * rail) + (x_slow_low gt 0.1 * rail) + (x_gated_slow lt 0.9 * rail)
let hungry_start = (abs(idd_start) gt 1e-6) or (abs(iddh_start) gt 1e-6)
let hungry_high = (abs(idd_high) gt 1e-6) or (abs(iddh_high) gt 1e-6)
let hungry_low = (abs(idd_low) gt 1e-6) or (abs(iddh_low) gt 1e-6)
let hungry_gated = (abs(idd_gated) gt 1e-6) or (abs(iddh_gated) gt 1e-6)
let hungry_gated_rise = (abs(idd_gated_rise) gt 1e-6) or (abs(iddh_gated_rise) gt 1e-6)
let hungry_gated_fall = (abs(idd_gated_fall) gt 1e-6) or (abs(iddh_gated_fall) gt 1e-6)
let hungry_back = (abs(idd_back) gt 1e-6) or (abs(iddh_back) gt 1e-6)
let hungry_held = (abs(idd_held) gt 1e-6) or (abs(iddh_held) gt 1e-6)
let hungry_released = (abs(idd_released) gt 1e-6) or (abs(iddh_released) gt 1e-6)
let hungry_gated_high = (abs(idd_gated_high) gt 1e-6) or (abs(iddh_gated_high) gt 1e-6)
let hungry_back_high = (abs(idd_back_high) gt 1e-6) or (abs(iddh_back_high) gt 1e-6)
let hungry_held_high = (abs(idd_held_high) gt 1e-6) or (abs(iddh_held_high) gt 1e-6)
let hungry_slow_released = (abs(idd_slow_released) gt 1e-6) or (abs(iddh_slow_released) gt 1e-6)
let hungry_slow_high = (abs(idd_slow_high) gt 1e-6) or (abs(iddh_slow_high) gt 1e-6)
let hungry_slow_low = (abs(idd_slow_low) gt 1e-6) or (abs(iddh_slow_low) gt 1e-6)
let hungry_gated_slow = (abs(idd_gated_slow) gt 1e-6) or (abs(iddh_gated_slow) gt 1e-6)
let hungry_gated_slow_rise = (abs(idd_gated_slow_rise) gt 1e-6) or (abs(iddh_gated_slow_rise) gt 1e-6)
let hungry_gated_slow_fall = (abs(idd_gated_slow_fall) gt 1e-6) or (abs(iddh_gated_slow_fall) gt 1e-6)
let hungry = hungry_start + hungry_high + hungry_low + hungry_gated + hungry_gated_rise + hungry_gated_fall + hungry_back + hungry_held + hungry_released + hungry_gated_high + hungry_back_high + hungry_held_high + hungry_slow_released + hungry_slow_high + hungry_slow_low + hungry_gated_slow + hungry_gated_slow_rise + hungry_gated_slow_fall
let mismatches = wrong_enabled + wrong_gated + wrong_held + wrong_slow + hungry
print mismatches

wrdata soa_waves.txt v(a) v(en) v(enb) v(en_mux) v(x) v(vdd) v(vddh) v(vss) v(xdut.node_b) v(xdut.xcore.inv_out) v(xdut.xcore.node_a) v(xdut.xcore.na) v(xdut.xcore.nb) v(xdut.xcore.pa) v(xdut.nk)
.endc
.end
