flip_lsconv1: amvel_lsconv_1 lowest VDD that shifts both edges within 20 ns

* 100 ps from 20% to 80%, so 167 ps rail to rail
.param edge=166.67p
.param vcore={vdd}

vvdd vdd 0 {vcore}
vvddh vddh 0 {vddh}
va a 0 pwl(0 0 5n 0 {5n+edge} {vcore} 30n {vcore} {30n+edge} 0 55n 0 {55n+edge} {vcore} 80n {vcore} {80n+edge} 0 105n 0)
xdut a x vdd vddh 0 amvel_lsconv_1

* N2 starts low, as it is with A low, and XMP1 then pulls N1 up. Without this the operating point
* of some mismatch samples converges only through the transient fallback. N1 is left out because
* ngspice rejects a {vddh} value on a node that is missing, as it is in the stand-in cell of the
* deck tests.
.nodeset v(xdut.n2)=0

.control
* bisection between a floor that fails and a top that passes, both tried first
let floor = 0.3
let top = 1.5
let bottom_ok = 0
let top_ok = 0
let round = 0

repeat 14
  if round eq 0
    let trial = top
  else
    if round eq 1
      let trial = floor
    else
      let trial = (floor + top) / 2
    end
  end
  alterparam vcore = $&trial
  reset
  tran 10p 105n 0 50p

  * X sampled 20 ns after each 50% point of A
  meas tran x_rise find v(x) at=25.083n
  meas tran x_fall find v(x) at=50.083n
  meas tran x_rise2 find v(x) at=75.083n
  meas tran x_fall2 find v(x) at=100.083n
  let rail = vddh[0]
  let good = (x_rise gt 0.9 * rail) and (x_fall lt 0.1 * rail) and (x_rise2 gt 0.9 * rail) and (x_fall2 lt 0.1 * rail)
  set shifted = $&good
  destroy
  setplot const

  if round eq 0
    let top_ok = $shifted
  else
    if round eq 1
      let bottom_ok = $shifted
    else
      if $shifted
        let top = trial
      else
        let floor = trial
      end
    end
  end
  let round = round + 1
end

* a top that fails prints no figure, so the row cannot pass
if top_ok
  if bottom_ok
    echo "flip_lsconv1: X follows A down to the floor of the search"
    let vdd_min_v = floor
  else
    let vdd_min_v = top
  end
  print vdd_min_v
else
  echo "flip_lsconv1: X misses an edge at the top of the search"
end
.endc
.end
