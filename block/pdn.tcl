# The platform's followpins would put VDD on every second VSS rail once double-height rows
# exist, so the Metal1 rails are a plain stripe pair, VSS first, 3.78 um apart on a 7.56 um pitch.

source $::env(BLOCK_DIR)/keepout.tcl

add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
add_global_connection -net {VDDH} -pin_pattern {^VDDH$} -power
global_connect

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {TopMetal1 TopMetal2}
add_pdn_ring -grid {grid} -layers {TopMetal1 TopMetal2} -widths {5.0} -spacings {2.0} \
  -core_offsets {4.5} -connect_to_pads
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -pitch {7.56} -offset {0} \
  -spacing {3.34} -starts_with GROUND -extend_to_core_ring
add_pdn_stripe -grid {grid} -layer {TopMetal1} -width $amvel_keepout::strap_width_um -pitch $amvel_keepout::strap_pitch_um \
  -offset $amvel_keepout::strap_offset_um -extend_to_core_ring
add_pdn_stripe -grid {grid} -layer {TopMetal2} -width $amvel_keepout::strap_width_um -pitch $amvel_keepout::strap_pitch_um \
  -offset $amvel_keepout::strap_offset_um -extend_to_core_ring
add_pdn_connect -grid {grid} -layers {Metal1 TopMetal1}
add_pdn_connect -grid {grid} -layers {TopMetal1 TopMetal2}
