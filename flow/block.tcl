# ==============================================================================
# block.tcl  Place, power and route a tiled block
# ==============================================================================

# inputs
set top     $::env(TOP)
set output  $::env(OUTPUT_DIR)
set kit     $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
source $::env(PLACEMENT)

# The block holds no kit cell, so the kit's technology LEF is the only one read besides the cells' own.
read_lef $kit/techlef/sky130_fd_sc_hd__nom.tlef
foreach lef [split $::env(CELL_LEFS)] {
    read_lef $lef
}
read_verilog $::env(VERILOG)
link_design $top

# ------------------------------------------------------------------------------
# Floorplan and fixed placement
# ------------------------------------------------------------------------------

initialize_floorplan -die_area $die_area -core_area $core_area -site $site
make_tracks

# odb's FIRM status is written to DEF as FIXED.
foreach entry $placements {
    lassign $entry name x y orient
    place_inst -name $name -location [list $x $y] -orientation $orient -status FIRM
}

# ------------------------------------------------------------------------------
# Supply grid
# ------------------------------------------------------------------------------

add_global_connection -net VPWR -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -pin_pattern {^VPB$}
add_global_connection -net VGND -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -pin_pattern {^VNB$}
global_connect

# A met2 strap over each tap column joins the rails of one net, VGND and VPWR in turn, and becomes that net's
# pin. The right-hand column holds the end taps of the longest rows and lies over empty space in the shorter
# ones. pdngen refuses a strap whose offset plus width passes the core, so the right-hand one needs
# -allow_out_of_core although it lies inside.
set_voltage_domain -name CORE -power VPWR -ground VGND
define_pdn_grid -name rows -voltage_domains CORE -pins met2
add_pdn_stripe -grid rows -layer met1 -width $rail_width -followpins
set core_width [expr {[lindex $core_area 2] - [lindex $core_area 0]}]
set nets [list VGND VPWR]
foreach x $tap_columns {
    add_pdn_stripe -grid rows -layer met2 -width $tap_width -nets [lindex $nets 0] -number_of_straps 1 \
        -offset [expr {$x + $tap_width / 2}] -pitch $core_width -allow_out_of_core
    set nets [lreverse $nets]
}
add_pdn_connect -grid rows -layers {met1 met2}
pdngen

# ------------------------------------------------------------------------------
# Pins and routing
# ------------------------------------------------------------------------------

# The single-rail operands take two of the four met3 tracks a bit on the left edge, and the carry pairs two on
# the right. The pins keep no extra distance from each other or from the corners, so an edge with four pins a
# bit still fits. The carry enters at the bottom on met2.
set_io_pin_constraint -pin_names $left_pins -region left:*
set_io_pin_constraint -pin_names $right_pins -region right:*
if {[llength $bottom_pins]} {
    set_io_pin_constraint -pin_names $bottom_pins -region bottom:*
}
place_pins -hor_layers met3 -ver_layers met2 -min_distance 1 -min_distance_in_tracks -corner_avoidance 0

set_global_routing_layer_adjustment met1-met5 0.2
set_routing_layers -signal met1-met5
global_route

# Stop after 20 passes rather than the default 64, so a block the router cannot close fails in seconds.
set report $output/route_drc.rpt
file delete -force $report
detailed_route -droute_end_iter 20 -output_drc $report
if {![file exists $report] || [file size $report] > 0} {
    error "detailed_route wrote no clean report: see $report"
}

# ------------------------------------------------------------------------------
# Antennas
# ------------------------------------------------------------------------------

# check_antennas returns the number of nets in violation. The count goes to the log as one line,
# which the Makefile holds against the pending list.
set antennas [check_antennas -report_file $output/antenna.rpt]
puts "antenna violations = $antennas"

write_db $output/6_final.odb
write_def $output/6_final.def
