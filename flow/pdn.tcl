# Power grid: Metal1 rails into a Metal4/Metal5 ring

# The platform's grid puts its ring and straps on TopMetal1 and TopMetal2,
# and its straps do not fit a core this small (PDN-0185). The timer takes a
# ring on the thin metals instead, which keeps the top metals free.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {Metal4 Metal5}
add_pdn_ring -grid {grid} -layers {Metal5 Metal4} -widths {2.0} -spacings {1.0} -core_offsets {1.0}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -followpins -extend_to_core_ring
add_pdn_connect -grid {grid} -layers {Metal1 Metal4}
add_pdn_connect -grid {grid} -layers {Metal4 Metal5}
