threshold_lsconv1: amvel_lsconv_1 input switching levels

* The specification counts the trip levels read on this 2 us ramp, so the ramp time stays fixed.
* While A rises, N2 floats with both of its devices off and is coupled below VSS, and leakage takes
* far longer than the ramp to restore it. The rising trip level therefore lies above the one that a
* DC sweep finds, and it moves with the ramp time.
.param ramp=2u

vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
va a 0 pwl(0 0 1u 0 {1u+ramp} {vdd} {2u+ramp} {vdd} {2u+2*ramp} 0 {3u+2*ramp} 0)
xdut a x vdd vddh 0 amvel_lsconv_1

.tran 1n {3u+2*ramp} 0 2n
.meas tran a_rise find v(a) when v(x)={vddh/2} rise=1
.meas tran a_fall find v(a) when v(x)={vddh/2} fall=1
.meas tran rise_frac param='a_rise/vdd'
.meas tran fall_frac param='a_fall/vdd'
.end
