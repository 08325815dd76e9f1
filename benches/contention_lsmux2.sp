contention_lsmux2: amvel_lsmux2_1 supply current and X settling while S and SN overlap

* S and SN switch 2 ns apart, so that both are high or both are low for that long.
* A0 = 1, A1 = 0 until 180 ns, then A0 = 0, A1 = 1; each select switch flips X.
*   cases 1 and 5: S rises, then SN falls (both high)
*   cases 2 and 6: SN rises, then S falls (both high)
*   cases 3 and 7: SN falls, then S rises (both low)
*   cases 4 and 8: S falls, then SN rises (both low)
.param edge=166.67p
.param overlap=2n

vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
va0 a0 0 pwl(0 {vdd} 180n {vdd} {180n+edge} 0)
va1 a1 0 pwl(0 0 180n 0 {180n+edge} {vdd})
vs s 0 pwl(0 0
+ 20n 0 {20n+edge} {vddh} {60n+overlap} {vddh} {60n+overlap+edge} 0
+ {100n+overlap} 0 {100n+overlap+edge} {vddh} 140n {vddh} {140n+edge} 0
+ 220n 0 {220n+edge} {vddh} {260n+overlap} {vddh} {260n+overlap+edge} 0
+ {300n+overlap} 0 {300n+overlap+edge} {vddh} 340n {vddh} {340n+edge} 0)
vsn sn 0 pwl(0 {vddh}
+ {20n+overlap} {vddh} {20n+overlap+edge} 0 60n 0 {60n+edge} {vddh}
+ 100n {vddh} {100n+edge} 0 {140n+overlap} 0 {140n+overlap+edge} {vddh}
+ {220n+overlap} {vddh} {220n+overlap+edge} 0 260n 0 {260n+edge} {vddh}
+ 300n {vddh} {300n+edge} 0 {340n+overlap} 0 {340n+overlap+edge} {vddh})
xdut a0 a1 s sn x vdd vddh vss amvel_lsmux2_1
vvss vss 0 0
cload x 0 10f

.control
set wr_singlescale
tran 5p 380n 0 20p
let iddh = -i(vvddh)
let rail = vddh[0]

* each case: mean and peak VDDH current between the 50 % points of the two select edges, the
* current just before the later edge starts, and X at the later 50 % point and 15 ns on
foreach k 1 2 3 4 5 6 7 8
  let start = 20e-9 + 40e-9 * ($k - 1) + 40e-9 * floor(($k - 1) / 4) + 83.3e-12
  let later = start + 2e-9
  let done = later + 15e-9
  meas tran iddh_mean_$k avg iddh from=$&start to=$&later
  meas tran iddh_peak_$k max iddh from=$&start to=$&later
  let before = later - 150e-12
  meas tran iddh_end_$k find iddh at=$&before
  meas tran x_at_later_$k find v(x) at=$&later
  meas tran x_final_$k find v(x) at=$&done
  let iddh_mean_ua_$k = iddh_mean_$k * 1e6
  let iddh_peak_ua_$k = iddh_peak_$k * 1e6
  let iddh_end_ua_$k = iddh_end_$k * 1e6
  print iddh_mean_ua_$k iddh_peak_ua_$k iddh_end_ua_$k x_at_later_$k x_final_$k

  * settling: the last entry of X, after the first select edge, into 10 % of the rail it ends
  * nearer to, taken from the later edge, so a case whose X arrived during the overlap reads
  * negative. An X that ends outside that band, or never leaves it, prints no figure.
  let band = 0.1 * rail
  let target = 0
  let level = band
  if x_final_$k gt 0.5 * rail
    let target = rail
    let level = rail - band
  end
  let away = (abs(v(x) - target) gt band) * (time ge start) * (time le done)
  let ending = x_final_$k
  if abs(ending - target) gt band
    echo "contention case $k: X ends at $&ending V, outside 10 % of either rail, no settle_ps_$k"
  else
    if vecmax(away) eq 0
      echo "contention case $k: X stays within 10 % of its rail from the first select edge, no settle_ps_$k"
    else
      meas tran entry_$k when v(x)=$&level cross=last from=$&start to=$&done
      let settle_ps_$k = (entry_$k - later) * 1e12
      print settle_ps_$k
    end
  end
end
.endc
.end
