.include bench_soa_nested_half.spice

.subckt soa_nested A VDD VDDH VSS
Xhalf A OUT VDD VDDH VSS soa_half
XMN2 N2 OUT VSS VSS sg13_hv_nmos w=1u l=0.45u
.ends
