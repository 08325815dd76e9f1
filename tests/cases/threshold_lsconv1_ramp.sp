threshold_lsconv1_ramp: amvel_lsconv_1 threshold bench ramps and the lowest N2 on the rising one

.param ramp=2u

vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
va a 0 pwl(0 0 1u 0 {1u+ramp} {vdd} {2u+ramp} {vdd} {2u+2*ramp} 0 {3u+2*ramp} 0)
xdut a x vdd vddh 0 amvel_lsconv_1

.option reltol=1e-4
.option method=gear
.tran 1n {3u+2*ramp} 0 2n
.meas tran a_rise find v(a) when v(x)={vddh/2} rise=1
.meas tran a_fall find v(a) when v(x)={vddh/2} fall=1
.meas tran rise_frac param='a_rise/vdd'
.meas tran fall_frac param='a_fall/vdd'

* lowest N2 while A rises
.meas tran n2_min min v(xdut.n2) from=1u to={1u+ramp}
.end
