speed_lsconv1: amvel_lsconv_1 delay from A to X

.include speed.inc
xdut a x vdd vddh 0 amvel_lsconv_1
cload x 0 10f
.end
