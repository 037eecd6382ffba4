# Rails and straps

# Connect every cell's supply pins
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

# Draw the shared Metal1 rails and join them to TopMetal1 straps
# Metal2 carries no supply, because the CPAL rows will take their phase stripes on it.
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {TopMetal1}
add_pdn_stripe -grid {grid} -layer {Metal1} -width $::env(OXTREL_RAIL_WIDTH) -followpins
add_pdn_stripe -grid {grid} -layer {TopMetal1} -width {2.2} -spacing {4.8} \
  -pitch {14.4} -offset {2.4} -extend_to_core_ring
add_pdn_connect -grid {grid} -layers {Metal1 TopMetal1}
