threshold_lsmux2: amvel_lsmux2_1 input switching levels, A0 with S = 0 and A1 with S = 1

.include threshold.inc

* one cell for each data path, the other data input held low
xdut0 a 0 0 vddh x0 vdd vddh 0 amvel_lsmux2_1
xdut1 0 a vddh 0 x1 vdd vddh 0 amvel_lsmux2_1

* X is the later output to switch, chosen by time rather than by the level of A, because a path
* can trip before A crosses VDD/2. Both outputs are held high halfway through the top of the ramp.
bx x 0 v = time < {1.5u + ramp} ? min(v(x0), v(x1)) : max(v(x0), v(x1))
.end
