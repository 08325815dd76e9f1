overlap_lsmux2_op: amvel_lsmux2_1 VDDH current at DC with S equal to SN

.param a0=1 a1=0 select=1
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
va0 a0 0 {a0*vdd}
va1 a1 0 {a1*vdd}
vs s 0 {select*vddh}
vsn sn 0 {select*vddh}
xdut a0 a1 s sn x vdd vddh 0 amvel_lsmux2_1

.control
* both high, A0 = 1 and A1 = 0, then the mirror
op
let iddh_high_ua_1 = -i(vvddh) * 1e6
let node_a_high_1 = v(xdut.xcore0_node_a)
let node_b_high_1 = v(xdut.node_b)
print iddh_high_ua_1 node_a_high_1 node_b_high_1
alterparam a0=0
alterparam a1=1
reset
op
let iddh_high_ua_5 = -i(vvddh) * 1e6
let node_a_high_5 = v(xdut.xcore1_node_a)
let node_b_high_5 = v(xdut.node_b)
print iddh_high_ua_5 node_a_high_5 node_b_high_5

* both low, in the same two data states. T6 then parks both NODE_A at VDDH, so both T5 are off,
* and with the footers and T9 off as well the shared NODE_B floats and the .op sets it by leakage.
alterparam select=0
alterparam a0=1
alterparam a1=0
reset
op
let iddh_low_ua_1 = -i(vvddh) * 1e6
print iddh_low_ua_1
alterparam a0=0
alterparam a1=1
reset
op
let iddh_low_ua_5 = -i(vvddh) * 1e6
print iddh_low_ua_5
.endc
.end
