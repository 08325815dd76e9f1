.include bench_soa_nested_half.spice

.subckt soa_nested A VDD VDDH VSS
Xhalf A OUT VDD VSS soa_half
.ends
