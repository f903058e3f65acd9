# power grid of the rodivo template: the cells' 0.80 um Metal1 rails on the 5.04 um rows,
# joined by vertical Metal4 straps that are also the block's VDD and VSS pins.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {Metal4}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.80} -followpins
add_pdn_stripe -grid {grid} -layer {Metal4} -width {1.20} -spacing {1.20} \
  -pitch $::env(RODIVO_STRAP_PITCH) -offset $::env(RODIVO_STRAP_OFFSET) -extend_to_boundary
add_pdn_connect -grid {grid} -layers {Metal1 Metal4}
