# worst setup and hold slack of the routed block at one corner, on OpenRCX parasitics
foreach lib $::env(AMVEL_LIBERTY) {
    read_liberty $lib
}
read_db $::env(AMVEL_ODB)
read_sdc $::env(AMVEL_SDC)
source $::env(PLATFORM_DIR)/setRC.tcl
extract_parasitics -ext_model_file $::env(PLATFORM_DIR)/rcx_patterns.rules
puts "setup_slack_ns = [format %.3f [sta::worst_slack -max]]"
puts "hold_slack_ns = [format %.3f [sta::worst_slack -min]]"
