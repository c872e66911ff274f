# Place and route gravel_block with OpenROAD; run from the project's root:
#   UTILISATION=60 openroad -exit -no_init -threads N -log build/block/pnr.log flow/pnr.tcl
# It reads build/block/synth.v (flow/synth.ys) and build/block/params.tcl
# (src/gravel/flow/params.py), and writes build/block/6_final.odb and .def.
# The Liberty is function-only, so nothing here is timing-driven, and the
# library has no buffer, so there is no clock tree and no repair.

set block build/block
set kit_lef $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
source $block/params.tcl

# Flow settings; the Makefile sets the utilisation (UTILISATION, 60 by default)
set utilisation [expr {[info exists ::env(UTILISATION)] ? $::env(UTILISATION) : ""}]
if {![string is double -strict $utilisation] || $utilisation <= 0 || $utilisation >= 100} {
    error "gravel: UTILISATION '$utilisation' is not a percentage between 0 and 100"
}
puts "gravel: logic utilisation $utilisation %"
set core_margin_x [expr {10 * $gravel(site_width)}]
set core_margin_y [expr {2 * $gravel(row_height)}]
set signal_layers Metal2-Metal5
set density_addon 0.2
set strap_width 1.2
set strap_pitch 24.96

# A tap every tap_distance in the checkerboard; the flow check measures the
# distance from every row cell to the nearest tap in its row against the rule
set tap_distance [expr {$gravel(latch_up_um) - $gravel(tap_width)}]

# Views: the kit's technology, then the site, then the cells
read_lef $kit_lef
read_lef lef/gravel_site.lef
foreach lef [lsort [glob lef/*.lef]] {
    if {[file tail $lef] ne "gravel_site.lef"} {
        read_lef $lef
    }
}
read_liberty lib/gravel_typ_1p20V_25C.lib
read_verilog $block/synth.v
link_design gravel_block

# Floorplan: rows of the site, core corner on the track grid
initialize_floorplan -site $gravel(site) -utilization $utilisation -aspect_ratio 1.0 \
    -core_space [list $core_margin_y $core_margin_y $core_margin_x $core_margin_x]

# Tracks at the template's pitches: pin columns at x_offset + n * site width,
# pin rows at k * track pitch
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $layer -x_offset $gravel(track_x_offset) -x_pitch $gravel(site_width) \
        -y_offset 0 -y_pitch $gravel(track_pitch)
}

# Taps within the latch-up distance, and endcaps at both ends of every row
tapcell -tapcell_master $gravel(tap_cell) -endcap_master $gravel(tap_cell) \
    -distance $tap_distance

# Supplies: Metal1 followpins on the rails, Metal4 and Metal5 straps above,
# the Metal5 straps are the block's VDD and VSS pins
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name core -voltage_domains CORE -pins Metal5
add_pdn_stripe -grid core -layer $gravel(rail_layer) -width $gravel(rail_width) -followpins
add_pdn_stripe -grid core -layer Metal4 -width $strap_width -pitch $strap_pitch \
    -offset [expr {$strap_pitch / 4}]
add_pdn_stripe -grid core -layer Metal5 -width $strap_width -pitch $strap_pitch \
    -offset [expr {$strap_pitch / 4}]
add_pdn_connect -grid core -layers [list $gravel(rail_layer) Metal4]
add_pdn_connect -grid core -layers {Metal4 Metal5}
pdngen

# I/O pins on the routing layers, then placement
set_routing_layers -signal $signal_layers
# Target density a fifth of the way from the cells' uniform density to 1
# (the uniform density counts the taps and the pins' room, so a fixed target
# below it would only be raised by the placer)
set uniform [gpl::get_global_placement_uniform_density]
set density [format %.3f [expr {$uniform + (1.0 - $uniform) * $density_addon + 0.01}]]
puts "gravel: placement density $density from the uniform density $uniform"
global_placement -skip_io -density $density
place_pins -hor_layers Metal3 -ver_layers Metal2
global_placement -density $density
detailed_placement
optimize_mirroring
check_placement -verbose

# FILL1 in every gap, on the supplies like every other cell
filler_placement FILL1
check_placement -verbose
global_connect

# Every instance's VDD and VSS reach the block's supply pins (an error stops the flow)
check_power_grid -net VDD
check_power_grid -net VSS

# Routing with no clock tree
global_route -congestion_report_file $block/congestion.rpt
detailed_route -output_drc $block/route_drc.rpt -verbose 1

# Results
report_design_area
report_cell_usage -verbose
write_db $block/6_final.odb
write_def $block/6_final.def
write_verilog $block/6_final.v
