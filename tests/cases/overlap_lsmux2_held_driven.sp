overlap_lsmux2_held_driven: amvel_lsmux2_1 at DC with S and SN high and the wrong NODE_A held at VDDH

* A0 = 1 and A1 = 0 as in case 1, but vhold sits on core 1's NODE_A, which T4 over T10 pulls low
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
va0 a0 0 {vdd}
va1 a1 0 0
vs s 0 {vddh}
vsn sn 0 {vddh}
xdut a0 a1 s sn x vdd vddh 0 amvel_lsmux2_1
vhold xdut.xcore1_node_a 0 {vddh}

.control
op
let iddh_held_ua_1 = -i(vvddh) * 1e6
let hold_pa_1 = -i(vhold) * 1e12
print iddh_held_ua_1 hold_pa_1
.endc
.end
