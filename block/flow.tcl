# Run from the project root: openroad -exit block/flow.tcl
set start [clock milliseconds]
set out build/block
file mkdir $out
source $out/template.tcl
set_thread_count [exec nproc]

# DESIGN
read_lef $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
read_lef lef/hr_site.lef
foreach cell $cells {
  read_lef lef/$cell.lef
}
read_liberty lib/hr_tt.lib
read_verilog block/hr_block.v
link_design hr_block
read_sdc block/hr_block.sdc

# FLOORPLAN
set lanes 4
set margin_x [expr {10 * $site_width}]
set margin_y $height
set core_width [expr {64 * $site_width}]
set core_height [expr {$lanes * $height}]
initialize_floorplan -site $site \
  -die_area [list 0 0 [expr {$core_width + 2 * $margin_x}] [expr {$core_height + 2 * $margin_y}]] \
  -core_area [list $margin_x $margin_y [expr {$margin_x + $core_width}] [expr {$margin_y + $core_height}]]
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset $metal2_offset -x_pitch $metal2_pitch -y_offset $metal1_offset -y_pitch $metal1_pitch
}
place_pins -hor_layers Metal3 -ver_layers Metal2

# TAPS AT THE ROW ENDS
tapcell -tapcell_master hr_tap -endcap_master hr_tap -distance 1000

# LANE DRIVERS
# The two drivers of a lane feed one merge stage, so a strike on both must be unlikely, and the merge stage and the
# enable inverter drive the two inputs of the lane's three-state output. Each lane's cells are fixed in its own row,
# in this order with a gap of four sites between neighbours, which keeps each pair's diffusions well over the
# 1.0 um separation, and the placer builds the rest around them.
for {set lane 0} {$lane < $lanes} {incr lane} {
  set y [expr {$margin_y + $lane * $height}]
  set orientation [expr {$lane % 2 ? "MX" : "R0"}]
  set x [expr {$margin_x + 2 * $site_width}]
  foreach name {direct delay_last merge enable} {
    set instance lane${lane}_$name
    place_inst -name $instance -location [list $x $y] -orientation $orientation -status FIRM
    set master [[[ord::get_db_block] findInst $instance] getMaster]
    set x [expr {$x + [ord::dbu_to_microns [$master getWidth]] + 4 * $site_width}]
  }
}

# GRID
# Metal1 follows the rails and Metal4 stripes tie the rows together, so each supply is one net that pins feed.
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name grid -voltage_domains CORE -pins Metal4
add_pdn_stripe -grid grid -layer Metal1 -width $rail_width -followpins
add_pdn_stripe -grid grid -layer Metal4 -width 0.84 -pitch 9.6 -offset 2.4
add_pdn_connect -grid grid -layers {Metal1 Metal4}
pdngen

# PLACEMENT
global_placement -density 0.6
detailed_placement
check_placement -verbose
filler_placement hr_fill
check_placement -verbose

# ROUTING
set_routing_layers -signal Metal2-Metal4
global_route
set_wire_rc -signal -layer Metal2
estimate_parasitics -global_routing
detailed_route -output_drc $out/route_drc.rpt -or_seed 1 -verbose 0
set violations [detailed_route_num_drvs]

# REPORTS
report_design_area
report_wire_length -net * -summary
report_checks -path_delay max -format full_clock_expanded -digits 3
puts "routing violations: $violations"
puts [format "flow runtime: %.1f s" [expr {([clock milliseconds] - $start) / 1000.0}]]

# OUTPUT
write_db $out/6_final.odb
write_def $out/6_final.def
write_verilog $out/6_final.v
if {$violations != 0} {
  puts "error: $violations routing violations remain"
  exit 1
}
