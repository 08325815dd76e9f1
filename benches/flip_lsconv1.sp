flip_lsconv1: amvel_lsconv_1 lowest VDD that shifts both edges within 20 ns

.include flip.inc
xdut a x vdd vddh 0 amvel_lsconv_1

* N2 starts low, as it is with A low, and XMP1 then pulls N1 up. Without this the operating point
* of some mismatch samples converges only through the transient fallback. N1 is left out because
* ngspice rejects a {vddh} value on a node that is missing, as it is in the stand-in cell of the
* deck tests.
.nodeset v(xdut.n2)=0
.end
