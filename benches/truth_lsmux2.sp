truth_lsmux2: amvel_lsmux2_1 truth table, select switching, settled supply current and device voltages

* 100 ps from 20% to 80%, so 167 ps rail to rail
.param edge=166.67p
* the Liberty's max_transition, 2.5074 ns from 20% to 80%, so 4.179 ns rail to rail
.param slow=4.179n

* A0 selected until 200 ns, A1 until 400 ns, then A0 again. In each row the selected input rises
* and falls, and the other one toggles at 100 MHz once with X high and once with X low. S and SN
* switch together, with A0 low and A1 high, so X rises at 200 ns and falls at 400 ns. From 480 ns
* the walk repeats with slow data edges, one at a time 40 ns apart: A0 is selected until 600 ns, A1
* until 800 ns and A0 again, and each input rises and falls once selected and once not.
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
vvss vss 0 0
va0 a0 0 pwl(0 0 40n 0 {40n+edge} {vdd} 120n {vdd} {120n+edge} 0
+ 280n 0 {280n+edge} {vdd} 285n {vdd} {285n+edge} 0 290n 0 {290n+edge} {vdd}
+ 360n {vdd} {360n+edge} 0 365n 0 {365n+edge} {vdd} 370n {vdd} {370n+edge} 0
+ 440n 0 {440n+edge} {vdd} 520n {vdd} {520n+slow} 0 680n 0 {680n+slow} {vdd} 760n {vdd} {760n+slow} 0
+ 840n 0 {840n+slow} {vdd} 880n {vdd})
va1 a1 0 pwl(0 0 80n 0 {80n+edge} {vdd} 85n {vdd} {85n+edge} 0 90n 0 {90n+edge} {vdd}
+ 160n {vdd} {160n+edge} 0 165n 0 {165n+edge} {vdd} 170n {vdd} {170n+edge} 0 175n 0 {175n+edge} {vdd}
+ 240n {vdd} {240n+edge} 0 320n 0 {320n+edge} {vdd} 480n {vdd} {480n+slow} 0 560n 0 {560n+slow} {vdd}
+ 640n {vdd} {640n+slow} 0 720n 0 {720n+slow} {vdd} 880n {vdd})
vs s 0 pwl(0 0 200n 0 {200n+edge} {vddh} 400n {vddh} {400n+edge} 0 600n 0 {600n+edge} {vddh}
+ 800n {vddh} {800n+edge} 0 880n 0)
vsn sn 0 pwl(0 {vddh} 200n {vddh} {200n+edge} 0 400n 0 {400n+edge} {vddh} 600n {vddh} {600n+edge} 0
+ 800n 0 {800n+edge} {vddh} 880n {vddh})
xdut a0 a1 s sn x vdd vddh vss amvel_lsmux2_1

.control
set wr_singlescale
set wr_vecnames
tran 10p 880n 0 20p

* A0 selected
meas tran x_start find v(x) at=39n
meas tran x_a0_rise find v(x) at=79n
meas tran x_a1_toggled_high min v(x) from=80n to=120n
meas tran x_a0_fall find v(x) at=159n
meas tran x_a1_toggled_low max v(x) from=160n to=200n

* A1 selected
meas tran x_select_a1 find v(x) at=239n
meas tran x_a1_fall find v(x) at=279n
meas tran x_a0_toggled_low max v(x) from=280n to=320n
meas tran x_a1_rise find v(x) at=359n
meas tran x_a0_toggled_high min v(x) from=360n to=400n

* A0 selected again
meas tran x_select_a0 find v(x) at=439n
meas tran x_a0_rise_again find v(x) at=479n

* slow data edges: A0 selected, A1 selected, A0 selected again
meas tran x_slow_a1_fall_off min v(x) from=480n to=520n
meas tran x_slow_a0_fall find v(x) at=559n
meas tran x_slow_a1_rise_off max v(x) from=560n to=600n
meas tran x_slow_select_a1 find v(x) at=639n
meas tran x_slow_a1_fall find v(x) at=679n
meas tran x_slow_a0_rise_off max v(x) from=680n to=720n
meas tran x_slow_a1_rise find v(x) at=759n
meas tran x_slow_a0_fall_off min v(x) from=760n to=800n
meas tran x_slow_select_a0 find v(x) at=839n
meas tran x_slow_a0_rise find v(x) at=879n

* The disabled core must leave the shared NODE_B to the enabled one, so NODE_B is read at the
* end of each toggling row as well as X. Its extremes over each row are printed, and not counted.
meas tran node_b_a1_toggled_high find v(xdut.node_b) at=119n
meas tran node_b_a1_toggled_low find v(xdut.node_b) at=199n
meas tran node_b_a0_toggled_low find v(xdut.node_b) at=319n
meas tran node_b_a0_toggled_high find v(xdut.node_b) at=399n
meas tran node_b_slow_a1_fall_off find v(xdut.node_b) at=519n
meas tran node_b_slow_a1_rise_off find v(xdut.node_b) at=599n
meas tran node_b_slow_a0_rise_off find v(xdut.node_b) at=719n
meas tran node_b_slow_a0_fall_off find v(xdut.node_b) at=799n
meas tran node_b_peak_a1_toggled_high max v(xdut.node_b) from=80n to=120n
meas tran node_b_dip_a1_toggled_low min v(xdut.node_b) from=160n to=200n
meas tran node_b_dip_a0_toggled_low min v(xdut.node_b) from=280n to=320n
meas tran node_b_peak_a0_toggled_high max v(xdut.node_b) from=360n to=400n

* Every current is averaged, because trapezoidal ringing leaves microamps on the instantaneous
* supply current. Each window ends 1 ns before the next edge or the end of the run, and starts at
* least 13 ns after the last edge.
meas tran idd_start avg i(vvdd) from=29n to=39n
meas tran idd_a0_rise avg i(vvdd) from=69n to=79n
meas tran idd_a1_toggled_high avg i(vvdd) from=109n to=119n
meas tran idd_a0_fall avg i(vvdd) from=149n to=159n
meas tran idd_a1_toggled_low avg i(vvdd) from=189n to=199n
meas tran idd_select_a1 avg i(vvdd) from=229n to=239n
meas tran idd_a1_fall avg i(vvdd) from=269n to=279n
meas tran idd_a0_toggled_low avg i(vvdd) from=309n to=319n
meas tran idd_a1_rise avg i(vvdd) from=349n to=359n
meas tran idd_a0_toggled_high avg i(vvdd) from=389n to=399n
meas tran idd_select_a0 avg i(vvdd) from=429n to=439n
meas tran idd_a0_rise_again avg i(vvdd) from=469n to=479n
meas tran idd_slow_a1_fall_off avg i(vvdd) from=509n to=519n
meas tran idd_slow_a0_fall avg i(vvdd) from=549n to=559n
meas tran idd_slow_a1_rise_off avg i(vvdd) from=589n to=599n
meas tran idd_slow_select_a1 avg i(vvdd) from=629n to=639n
meas tran idd_slow_a1_fall avg i(vvdd) from=669n to=679n
meas tran idd_slow_a0_rise_off avg i(vvdd) from=709n to=719n
meas tran idd_slow_a1_rise avg i(vvdd) from=749n to=759n
meas tran idd_slow_a0_fall_off avg i(vvdd) from=789n to=799n
meas tran idd_slow_select_a0 avg i(vvdd) from=829n to=839n
meas tran idd_slow_a0_rise avg i(vvdd) from=869n to=879n
meas tran iddh_start avg i(vvddh) from=29n to=39n
meas tran iddh_a0_rise avg i(vvddh) from=69n to=79n
meas tran iddh_a1_toggled_high avg i(vvddh) from=109n to=119n
meas tran iddh_a0_fall avg i(vvddh) from=149n to=159n
meas tran iddh_a1_toggled_low avg i(vvddh) from=189n to=199n
meas tran iddh_select_a1 avg i(vvddh) from=229n to=239n
meas tran iddh_a1_fall avg i(vvddh) from=269n to=279n
meas tran iddh_a0_toggled_low avg i(vvddh) from=309n to=319n
meas tran iddh_a1_rise avg i(vvddh) from=349n to=359n
meas tran iddh_a0_toggled_high avg i(vvddh) from=389n to=399n
meas tran iddh_select_a0 avg i(vvddh) from=429n to=439n
meas tran iddh_a0_rise_again avg i(vvddh) from=469n to=479n
meas tran iddh_slow_a1_fall_off avg i(vvddh) from=509n to=519n
meas tran iddh_slow_a0_fall avg i(vvddh) from=549n to=559n
meas tran iddh_slow_a1_rise_off avg i(vvddh) from=589n to=599n
meas tran iddh_slow_select_a1 avg i(vvddh) from=629n to=639n
meas tran iddh_slow_a1_fall avg i(vvddh) from=669n to=679n
meas tran iddh_slow_a0_rise_off avg i(vvddh) from=709n to=719n
meas tran iddh_slow_a1_rise avg i(vvddh) from=749n to=759n
meas tran iddh_slow_a0_fall_off avg i(vvddh) from=789n to=799n
meas tran iddh_slow_select_a0 avg i(vvddh) from=829n to=839n
meas tran iddh_slow_a0_rise avg i(vvddh) from=869n to=879n

let rail = vddh[0]
let wrong_high = (x_a0_rise lt 0.9 * rail) + (x_a1_toggled_high lt 0.9 * rail) + (x_select_a1 lt 0.9 * rail) + (x_a1_rise lt 0.9 * rail) + (x_a0_toggled_high lt 0.9 * rail) + (x_a0_rise_again lt 0.9 * rail)
let wrong_low = (x_start gt 0.1 * rail) + (x_a0_fall gt 0.1 * rail) + (x_a1_toggled_low gt 0.1 * rail) + (x_a1_fall gt 0.1 * rail) + (x_a0_toggled_low gt 0.1 * rail) + (x_select_a0 gt 0.1 * rail)
let wrong_slow_high = (x_slow_a1_fall_off lt 0.9 * rail) + (x_slow_select_a1 lt 0.9 * rail) + (x_slow_a1_rise lt 0.9 * rail) + (x_slow_a0_fall_off lt 0.9 * rail) + (x_slow_a0_rise lt 0.9 * rail)
let wrong_slow_low = (x_slow_a0_fall gt 0.1 * rail) + (x_slow_a1_rise_off gt 0.1 * rail) + (x_slow_a1_fall gt 0.1 * rail) + (x_slow_a0_rise_off gt 0.1 * rail) + (x_slow_select_a0 gt 0.1 * rail)
let wrong_slow_node_b = (node_b_slow_a1_fall_off gt 0.1 * rail) + (node_b_slow_a1_rise_off lt 0.9 * rail) + (node_b_slow_a0_rise_off lt 0.9 * rail) + (node_b_slow_a0_fall_off gt 0.1 * rail)
let wrong_node_b = (node_b_a1_toggled_high gt 0.1 * rail) + (node_b_a1_toggled_low lt 0.9 * rail) + (node_b_a0_toggled_low lt 0.9 * rail) + (node_b_a0_toggled_high gt 0.1 * rail)
let hungry_start = (abs(idd_start) gt 1e-6) or (abs(iddh_start) gt 1e-6)
let hungry_a0_rise = (abs(idd_a0_rise) gt 1e-6) or (abs(iddh_a0_rise) gt 1e-6)
let hungry_a1_toggled_high = (abs(idd_a1_toggled_high) gt 1e-6) or (abs(iddh_a1_toggled_high) gt 1e-6)
let hungry_a0_fall = (abs(idd_a0_fall) gt 1e-6) or (abs(iddh_a0_fall) gt 1e-6)
let hungry_a1_toggled_low = (abs(idd_a1_toggled_low) gt 1e-6) or (abs(iddh_a1_toggled_low) gt 1e-6)
let hungry_select_a1 = (abs(idd_select_a1) gt 1e-6) or (abs(iddh_select_a1) gt 1e-6)
let hungry_a1_fall = (abs(idd_a1_fall) gt 1e-6) or (abs(iddh_a1_fall) gt 1e-6)
let hungry_a0_toggled_low = (abs(idd_a0_toggled_low) gt 1e-6) or (abs(iddh_a0_toggled_low) gt 1e-6)
let hungry_a1_rise = (abs(idd_a1_rise) gt 1e-6) or (abs(iddh_a1_rise) gt 1e-6)
let hungry_a0_toggled_high = (abs(idd_a0_toggled_high) gt 1e-6) or (abs(iddh_a0_toggled_high) gt 1e-6)
let hungry_select_a0 = (abs(idd_select_a0) gt 1e-6) or (abs(iddh_select_a0) gt 1e-6)
let hungry_a0_rise_again = (abs(idd_a0_rise_again) gt 1e-6) or (abs(iddh_a0_rise_again) gt 1e-6)
let hungry_slow_a1_fall_off = (abs(idd_slow_a1_fall_off) gt 1e-6) or (abs(iddh_slow_a1_fall_off) gt 1e-6)
let hungry_slow_a0_fall = (abs(idd_slow_a0_fall) gt 1e-6) or (abs(iddh_slow_a0_fall) gt 1e-6)
let hungry_slow_a1_rise_off = (abs(idd_slow_a1_rise_off) gt 1e-6) or (abs(iddh_slow_a1_rise_off) gt 1e-6)
let hungry_slow_select_a1 = (abs(idd_slow_select_a1) gt 1e-6) or (abs(iddh_slow_select_a1) gt 1e-6)
let hungry_slow_a1_fall = (abs(idd_slow_a1_fall) gt 1e-6) or (abs(iddh_slow_a1_fall) gt 1e-6)
let hungry_slow_a0_rise_off = (abs(idd_slow_a0_rise_off) gt 1e-6) or (abs(iddh_slow_a0_rise_off) gt 1e-6)
let hungry_slow_a1_rise = (abs(idd_slow_a1_rise) gt 1e-6) or (abs(iddh_slow_a1_rise) gt 1e-6)
let hungry_slow_a0_fall_off = (abs(idd_slow_a0_fall_off) gt 1e-6) or (abs(iddh_slow_a0_fall_off) gt 1e-6)
let hungry_slow_select_a0 = (abs(idd_slow_select_a0) gt 1e-6) or (abs(iddh_slow_select_a0) gt 1e-6)
let hungry_slow_a0_rise = (abs(idd_slow_a0_rise) gt 1e-6) or (abs(iddh_slow_a0_rise) gt 1e-6)
let hungry = hungry_start + hungry_a0_rise + hungry_a1_toggled_high + hungry_a0_fall + hungry_a1_toggled_low + hungry_select_a1 + hungry_a1_fall + hungry_a0_toggled_low + hungry_a1_rise + hungry_a0_toggled_high + hungry_select_a0 + hungry_a0_rise_again + hungry_slow_a1_fall_off + hungry_slow_a0_fall + hungry_slow_a1_rise_off + hungry_slow_select_a1 + hungry_slow_a1_fall + hungry_slow_a0_rise_off + hungry_slow_a1_rise + hungry_slow_a0_fall_off + hungry_slow_select_a0 + hungry_slow_a0_rise
let mismatches = wrong_high + wrong_low + wrong_node_b + wrong_slow_high + wrong_slow_low + wrong_slow_node_b + hungry
print mismatches

wrdata soa_waves.txt v(a0) v(a1) v(s) v(sn) v(x) v(vdd) v(vddh) v(vss) v(xdut.node_b) v(xdut.xcore0.inv_out) v(xdut.xcore0.node_a) v(xdut.xcore0.na) v(xdut.xcore0.nb) v(xdut.xcore0.pa) v(xdut.xcore1.inv_out) v(xdut.xcore1.node_a) v(xdut.xcore1.na) v(xdut.xcore1.nb) v(xdut.xcore1.pa)
.endc
.end
