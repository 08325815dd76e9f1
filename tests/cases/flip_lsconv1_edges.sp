flip_lsconv1_edges: amvel_lsconv_1 a rise and a fall of A at one VDD

* the stimulus of the flip bench, without its bisection and without its nodeset
.param edge=166.67p

vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
va a 0 pwl(0 0 5n 0 {5n+edge} {vdd} 30n {vdd} {30n+edge} 0 55n 0)
xdut a x vdd vddh 0 amvel_lsconv_1

.control
set wr_singlescale
set wr_vecnames
tran 100p 55n 0 1n
wrdata edges.txt v(a) v(x)
.endc
.end
