.include bench_soa_nested_loop.spice

.subckt soa_nested A VDD VDDH VSS
XMN2 N2 A VSS VSS sg13_hv_nmos w=1u l=0.45u
.ends
