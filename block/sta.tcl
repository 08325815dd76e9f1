# Worst setup and hold slack of the routed block at one corner. The parasitics are the flow's
# own OpenRCX extraction, read back from its SPEF, because extract_parasitics alone leaves
# OpenSTA without them.

source [file join [file dirname [info script]] timing.tcl]

amvel_timing::read_libraries $::env(AMVEL_LIBERTY)
read_db $::env(AMVEL_ODB)
read_sdc $::env(AMVEL_SDC)
read_spef $::env(AMVEL_SPEF)
amvel_timing::require_parasitics
amvel_timing::report
