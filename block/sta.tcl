# worst setup and hold slack of the routed block at one corner, on OpenRCX parasitics

source [file join [file dirname [info script]] timing.tcl]

amvel_timing::read_libraries $::env(AMVEL_LIBERTY)
read_db $::env(AMVEL_ODB)
read_sdc $::env(AMVEL_SDC)
source $::env(PLATFORM_DIR)/setRC.tcl
extract_parasitics -ext_model_file $::env(PLATFORM_DIR)/rcx_patterns.rules
amvel_timing::report
