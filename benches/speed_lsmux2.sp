speed_lsmux2: amvel_lsmux2_1 slower data to X delay, A0 with S = 0 and A1 with S = 1, the other data input low or high

.include speed.inc

* the schematic sizing runs add NODE_B wiring with --at nodeb_wire=3e-15; signoff runs the
* extracted netlist, which carries its own, with 0
.param nodeb_wire=0

* one cell for each data path and each level of the other data input
xdut0 a 0 0 vddh x0 vdd vddh 0 amvel_lsmux2_1
xdut1 0 a vddh 0 x1 vdd vddh 0 amvel_lsmux2_1
xdut2 a vdd 0 vddh x2 vdd vddh 0 amvel_lsmux2_1
xdut3 vdd a vddh 0 x3 vdd vddh 0 amvel_lsmux2_1
cload0 x0 0 10f
cload1 x1 0 10f
cload2 x2 0 10f
cload3 x3 0 10f
cwire0 xdut0.node_b 0 {nodeb_wire}
cwire1 xdut1.node_b 0 {nodeb_wire}
cwire2 xdut2.node_b 0 {nodeb_wire}
cwire3 xdut3.node_b 0 {nodeb_wire}

* X is the last of the outputs to reach the level that A asks for: the lowest after the rise of
* A, the highest after its fall, so the measures of speed.inc time the slowest case. The choice
* follows time, not A, so that a case stuck high still shows at the fall.
bx x 0 v = time < 12n ? min(min(v(x0), v(x1)), min(v(x2), v(x3))) : max(max(v(x0), v(x1)), max(v(x2), v(x3)))
.end
