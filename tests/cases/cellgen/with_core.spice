* two stages in a row, one of them from an included file
.include core_part.spice

.subckt buf A Y VDD VSS
Xfirst A MID VDD VSS stage
Xsecond MID Y VDD VSS stage
.ends buf
