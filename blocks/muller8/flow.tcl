# muller8 place and route: plain OpenROAD Tcl, run as
#   openroad -no_init -exit flow.tcl      (cwd = the run folder)
# zicel.blocks writes params.tcl beside it (every number from zicel/template.py
# and the netlist's cell areas) and reads the log lines tagged ZICEL.
source params.tcl
set_thread_count $::z(threads)

proc zicel_time {what script} {
    set t0 [clock milliseconds]
    uplevel 1 $script
    puts "ZICEL time $what [expr {[clock milliseconds] - $t0}] ms"
}

read_lef $::z(tech_lef)
read_lef $::z(cell_lef)
foreach lib $::z(liberty) { read_liberty $lib }
read_verilog $::z(netlist)
link_design $::z(top)

# Floorplan on the library's own site; the core origin sits on the row grid
# (x a multiple of the site width, y a multiple of the row height).
initialize_floorplan -site $::z(site) -die_area $::z(die) -core_area $::z(core)

# Routing tracks from the row template, not the tech LEF's offsets: Metal1
# tracks at y = k * 0.42 from every row's VSS rail, Metal2 at x = 0.24 + k * 0.48
# (the cells' Via1 sites). Metal3..5 repeat the same grid; TopMetal as the tech LEF.
foreach {layer xoff xpitch yoff ypitch} $::z(tracks) {
    make_tracks $layer -x_offset $xoff -x_pitch $xpitch -y_offset $yoff -y_pitch $ypitch
}

# Well taps: a TAP at both ends of every row (endcap) and in between at most
# tap_pitch_max apart (tapcell's -distance is half the in-row pitch: its
# checkerboard shifts every other row by -distance).
tapcell -tapcell_master TAP -endcap_master TAP -distance $::z(tap_distance)

# A small power grid: Metal1 followpins on the rails, TopMetal1 straps as pins.
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -power VDD -ground VSS
define_pdn_grid -name core -pins {TopMetal1}
add_pdn_stripe -grid core -layer Metal1 -width $::z(rail_width) -followpins
add_pdn_stripe -grid core -layer TopMetal1 -width $::z(strap_width) -pitch $::z(strap_pitch) -offset $::z(strap_offset)
add_pdn_connect -grid core -layers {Metal1 TopMetal1}
pdngen

place_pins -hor_layers Metal3 -ver_layers Metal2
zicel_time global_placement { global_placement -density $::z(density) }
zicel_time detailed_placement { detailed_placement }
check_placement
report_design_area
puts "ZICEL area_before_fill"
filler_placement $::z(fillers)
check_placement

set_routing_layers -signal Metal2-Metal5
zicel_time global_route { global_route }
zicel_time pin_access { pin_access }
zicel_time detailed_route { detailed_route -output_drc $::z(drc_report) -verbose 1 }

write_def $::z(top).def
write_verilog -remove_cells $::z(physical_only) $::z(top)_routed.v
write_cdl -masters $::z(cells_cdl) $::z(top)_top.cdl
extract_parasitics -ext_model_file $::z(rcx_rules)
write_spef $::z(top).spef
puts "ZICEL done"
