* names an include that is not there
.include no_such_part.spice

.subckt buf A Y VDD VSS
Xfirst A Y VDD VSS stage
.ends buf
