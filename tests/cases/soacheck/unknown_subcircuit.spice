* an instance of a subcircuit that is defined nowhere
.subckt unknown_subcircuit A X VDD VDDH VSS
Xstage A X VDD VSS nokit_stage
.ends
