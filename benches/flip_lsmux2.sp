flip_lsmux2: amvel_lsmux2_1 lowest VDD that shifts both edges within 20 ns, A0 with S = 0 and A1 with S = 1

.include flip.inc

* one cell for each data path, the other data input held low
xdut0 a 0 0 vddh x0 vdd vddh 0 amvel_lsmux2_1
xdut1 0 a vddh 0 x1 vdd vddh 0 amvel_lsmux2_1

* X is the later of the two outputs to reach the level A asks for, so both paths must shift
bx x 0 v = v(a) > 0.5 * v(vdd) ? min(v(x0), v(x1)) : max(v(x0), v(x1))

* NODE_B starts high, as it is with A low, so the operating point starts from the latch state
.nodeset v(xdut0.node_b)={vddh} v(xdut1.node_b)={vddh}
.end
