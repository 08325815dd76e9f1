glitch_lsmux2: amvel_lsmux2_1 X while S and SN switch with equal data inputs

* A0 = A1 = 0 until 200 ns, then A0 = A1 = 1. In each half the selects switch six times, 30 ns
* apart from 20 ns on:
*   1: S rises and SN falls together      2: S falls and SN rises together
*   3: S rises, SN falls 2 ns later       4: SN rises, S falls 2 ns later   (both high)
*   5: SN falls, S rises 2 ns later       6: S falls, SN rises 2 ns later   (both low)
.param edge=166.67p

vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
va0 a0 0 pwl(0 0 200n 0 {200n+edge} {vdd})
va1 a1 0 pwl(0 0 200n 0 {200n+edge} {vdd})
vs s 0 pwl(0 0
+ 20n 0 {20n+edge} {vddh} 50n {vddh} {50n+edge} 0 80n 0 {80n+edge} {vddh} 112n {vddh} {112n+edge} 0
+ 142n 0 {142n+edge} {vddh} 170n {vddh} {170n+edge} 0
+ 220n 0 {220n+edge} {vddh} 250n {vddh} {250n+edge} 0 280n 0 {280n+edge} {vddh} 312n {vddh} {312n+edge} 0
+ 342n 0 {342n+edge} {vddh} 370n {vddh} {370n+edge} 0)
vsn sn 0 pwl(0 {vddh}
+ 20n {vddh} {20n+edge} 0 50n 0 {50n+edge} {vddh} 82n {vddh} {82n+edge} 0 110n 0 {110n+edge} {vddh}
+ 140n {vddh} {140n+edge} 0 172n 0 {172n+edge} {vddh}
+ 220n {vddh} {220n+edge} 0 250n 0 {250n+edge} {vddh} 282n {vddh} {282n+edge} 0 310n 0 {310n+edge} {vddh}
+ 340n {vddh} {340n+edge} 0 372n 0 {372n+edge} {vddh})
xdut a0 a1 s sn x vdd vddh vss amvel_lsmux2_1
vvss vss 0 0
cload x 0 10f

.control
tran 5p 400n 0 20p

* the highest X in each switch window with both inputs low, the lowest with both high, as a
* share of VDDH
let rail = vddh[0]
foreach k 1 2 3 4 5 6
  let from_low = -10e-9 + 30e-9 * $k
  let to_low = from_low + 28e-9
  let from_high = from_low + 200e-9
  let to_high = to_low + 200e-9
  meas tran peak_$k max v(x) from=$&from_low to=$&to_low
  meas tran dip_$k min v(x) from=$&from_high to=$&to_high
  let x_peak_low_$k = peak_$k / rail
  let x_dip_high_$k = dip_$k / rail
  print x_peak_low_$k x_dip_high_$k
end
.endc
.end
