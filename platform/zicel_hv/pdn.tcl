# Power grid: Metal1 followpins on the cells' 0.44 um rails, TopMetal1 straps as the block's
# power pins (small blocks: no ring, so the core may be a few rows).
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name core -voltage_domains {CORE} -pins {TopMetal1}
add_pdn_stripe -grid core -layer Metal1 -width 0.44 -followpins
add_pdn_stripe -grid core -layer TopMetal1 -width 2.0 -pitch 20.0 -offset 5.0
add_pdn_connect -grid core -layers {Metal1 TopMetal1}
