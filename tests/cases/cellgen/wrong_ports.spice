* the stage instance misses a port
.include core_part.spice

.subckt buf A Y VDD VSS
Xfirst A Y VDD stage
.ends buf
