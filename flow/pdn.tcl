# Power grid of ctrl_logic: Metal1 rails under the rows, Metal4 stripes as the block's pins

add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {Metal4}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -followpins
add_pdn_stripe -grid {grid} -layer {Metal4} -width {1.0} -pitch {10.0} -offset {4.0}
add_pdn_connect -grid {grid} -layers {Metal1 Metal4}
