# the routed netlist with supply pins, for tools/domains
foreach lib $::env(AMVEL_LIBERTY) {
    read_liberty $lib
}
read_db $::env(AMVEL_ODB)
write_verilog -include_pwr_gnd $::env(AMVEL_NETLIST)
