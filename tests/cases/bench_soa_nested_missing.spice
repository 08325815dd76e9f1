.include bench_soa_absent_half.spice

.subckt soa_nested A VDD VDDH VSS
Xhalf A OUT VDD VDDH VSS soa_half
.ends
