# Divrise controller final checks

# load the routed design at the flow's corners
define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
  foreach library $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $library
  }
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# report the worst path of each check at each corner
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    puts "== $check $corner"
    report_checks -corner $corner -path_delay $delay -group_path_count 1 -digits 4
  }
}

# check the final layout, fill included
puts "== antenna"
check_antennas -report_file $::env(REPORTS_DIR)/final_antennas.rpt
puts "== drc"
drt::check_drc -output_file $::env(REPORTS_DIR)/final_drc.rpt
puts "final drc report written"

# report size, without fill, decap and tap cells
set block [ord::get_db_block]
set cells 0
set area 0.0
foreach instance [$block getInsts] {
  set master [$instance getMaster]
  if {[$master getType] ne "CORE" || [regexp {__(decap|fill|tapvpwrvgnd)} [$master getName]]} {
    continue
  }
  incr cells
  set area [expr {$area + [ord::dbu_to_microns [$master getWidth]] * [ord::dbu_to_microns [$master getHeight]]}]
}
set die [$block getDieArea]
puts "== size"
puts "cells = $cells"
puts "cell_area_um2 = [format %.1f $area]"
puts "die_width_um = [ord::dbu_to_microns [$die dx]]"
puts "die_height_um = [ord::dbu_to_microns [$die dy]]"
puts "== end"
