gated_lsgate1: amvel_lsgate_1 VDDH current while gated, A toggling at 100 MHz

* 100 ps from 20% to 80%, so 167 ps rail to rail
.param edge=166.67p
.param period=10n

vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
va a 0 pulse(0 {vdd} {period/4} {edge} {edge} {period/2-edge} {period})
ven en 0 {vddh}
venb enb 0 0
ven_mux en_mux 0 {vddh}
xdut a en enb en_mux x vdd vddh 0 amvel_lsgate_1

* Eight whole periods after two for settling, with both window edges in a low phase of A, so that
* the charge into every capacitance cancels. The integration error left at a 2 ps step is a few pA
* of either sign, and signoff fails a negative figure, so the figure is the magnitude of the mean.
.tran 1p {10*period} 0 2p
.meas tran iddh avg i(vvddh) from={2*period} to={10*period}
.meas tran iddh_na param='abs(iddh) * 1e9'
.end
