threshold_lsconv1: amvel_lsconv_1 input switching levels

* N2 is the node that floats with both of its devices off while A rises
.include threshold.inc
xdut a x vdd vddh 0 amvel_lsconv_1
.end
