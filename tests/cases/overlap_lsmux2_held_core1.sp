overlap_lsmux2_held_core1: amvel_lsmux2_1 VDDH current at DC with S and SN high and core 1's NODE_A held at VDDH

* With S and SN both high, each core has T1 and T6 off and its footers on, and T9 is off because
* EN_MUX is tied to VSS. Core 0 (A0 = 0) pulls its NODE_A low, so its T5 fights core 1's T7 on the
* shared NODE_B, and that is the current the bench reads. In core 1 (A1 = 1) T4 is off, and only T2
* drives NODE_A, up to a threshold below VDD. During an overlap of a few ns that node keeps the
* VDDH it had before, so it is forced there. Left alone at DC it leaks down until core 1's own T5
* conducts as well. The PA of each core sits behind an off T1 and draws no supply current.
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
va0 a0 0 0
va1 a1 0 {vdd}
vs s 0 {vddh}
vsn sn 0 {vddh}
xdut a0 a1 s sn x vdd vddh 0 amvel_lsmux2_1

* the node is named as ngspice flattens it, so a renamed node leaves vhold on a node of its own
vhold xdut.xcore1_node_a 0 {vddh}

.control
op
let iddh_held_ua_5 = -i(vvddh) * 1e6
let hold_pa_5 = -i(vhold) * 1e12
print iddh_held_ua_5 hold_pa_5

* node voltages
let x_5 = v(x)
let node_b_5 = v(xdut.node_b)
let core1_pa_5 = v(xdut.xcore1_pa)
let core0_node_a_5 = v(xdut.xcore0_node_a)
let core0_pa_5 = v(xdut.xcore0_pa)
print x_5 node_b_5 core1_pa_5 core0_node_a_5 core0_pa_5
.endc
.end
