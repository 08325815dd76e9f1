overlap_lsmux2_held_core0: amvel_lsmux2_1 VDDH current at DC with S and SN high and core 0's NODE_A held at VDDH

* With S and SN both high, each core has T1 and T6 off and its footers on, and T9 is off because
* EN_MUX is tied to VSS. Core 1 (A1 = 0) pulls its NODE_A low, so its T5 fights core 0's T7 on the
* shared NODE_B, and that is the current the bench reads. In core 0 (A0 = 1) T4 is off, and only T2
* drives NODE_A, up to a threshold below VDD. During an overlap of a few ns that node keeps the
* VDDH it had before, so it is forced there. Left alone at DC it leaks down until core 0's own T5
* conducts as well. The PA of each core sits behind an off T1 and draws no supply current.
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
va0 a0 0 {vdd}
va1 a1 0 0
vs s 0 {vddh}
vsn sn 0 {vddh}
xdut a0 a1 s sn x vdd vddh 0 amvel_lsmux2_1

* the node is named as ngspice flattens it, so a renamed node leaves vhold on a node of its own
vhold xdut.xcore0_node_a 0 {vddh}

.control
op
let iddh_held_ua_1 = -i(vvddh) * 1e6
let hold_pa_1 = -i(vhold) * 1e12
print iddh_held_ua_1 hold_pa_1

* node voltages
let x_1 = v(x)
let node_b_1 = v(xdut.node_b)
let core0_pa_1 = v(xdut.xcore0_pa)
let core1_node_a_1 = v(xdut.xcore1_node_a)
let core1_pa_1 = v(xdut.xcore1_pa)
print x_1 node_b_1 core0_pa_1 core1_node_a_1 core1_pa_1
.endc
.end
