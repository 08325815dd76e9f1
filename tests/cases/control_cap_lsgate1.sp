control_cap_lsgate1: charge into EN, ENB and EN_MUX of amvel_lsgate_1 as the group switches

* EN, ENB and EN_MUX switch together on ramps of 161 ps rail to rail, 96.6 ps from 20 % to 80 %:
* into the gated state at 5 ns and out at 25 ns with A low, and again at 65 ns and 85 ns after A
* rises at 45 ns. Each charge is taken over the 20 ns from 1 ns before its edge.
.param ramp=161p
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
va a 0 pwl(0 0 45n 0 {45n+ramp} {vdd})
ven en 0 pwl(0 0 5n 0 {5n+ramp} {vddh} 25n {vddh} {25n+ramp} 0
+ 65n 0 {65n+ramp} {vddh} 85n {vddh} {85n+ramp} 0)
venb enb 0 pwl(0 {vddh} 5n {vddh} {5n+ramp} 0 25n 0 {25n+ramp} {vddh}
+ 65n {vddh} {65n+ramp} 0 85n 0 {85n+ramp} {vddh})
venm en_mux 0 pwl(0 0 5n 0 {5n+ramp} {vddh} 25n {vddh} {25n+ramp} 0
+ 65n 0 {65n+ramp} {vddh} 85n {vddh} {85n+ramp} 0)
xdut a en enb en_mux x vdd vddh 0 amvel_lsgate_1
cload x 0 10f

.tran 1p 105n 0 5p

* charge delivered by each source, in coulombs, so a rising pin reads positive
.meas tran q_en_rise_a_low integ par('-i(ven)') from=4n to=24n
.meas tran q_en_fall_a_low integ i(ven) from=24n to=44n
.meas tran q_en_rise_a_high integ par('-i(ven)') from=64n to=84n
.meas tran q_en_fall_a_high integ i(ven) from=84n to=104n
.meas tran q_enb_fall_a_low integ i(venb) from=4n to=24n
.meas tran q_enb_rise_a_low integ par('-i(venb)') from=24n to=44n
.meas tran q_enb_fall_a_high integ i(venb) from=64n to=84n
.meas tran q_enb_rise_a_high integ par('-i(venb)') from=84n to=104n
.meas tran q_en_mux_rise_a_low integ par('-i(venm)') from=4n to=24n
.meas tran q_en_mux_fall_a_low integ i(venm) from=24n to=44n
.meas tran q_en_mux_rise_a_high integ par('-i(venm)') from=64n to=84n
.meas tran q_en_mux_fall_a_high integ i(venm) from=84n to=104n
.meas tran x_gated find v(x) at=24n
.meas tran x_enabled_a_low find v(x) at=44n
.end
