# area, utilisation and carry-chain delay of a routed block

# Read the routed block at one corner's Liberty, with the final parasitics.
foreach lib $::env(BLOCK_LIBS) {
  read_liberty $lib
}
read_db $::env(BLOCK_DIR)/6_final.odb
read_sdc $::env(BLOCK_DIR)/6_final.sdc
read_spef $::env(BLOCK_DIR)/6_final.spef

set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]

# cell area without fill, and core utilisation
set cell_area 0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if { [$master isFiller] } {
    continue
  }
  set cell_area [expr { $cell_area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu }]
}
set core [$block getCoreArea]
set core_area [expr { double([$core dx]) * [$core dy] / $dbu / $dbu }]

puts "corner = $::env(BLOCK_CORNER)"
puts [format "cell_area_um2 = %.2f" $cell_area]
puts [format "core_area_um2 = %.2f" $core_area]
puts [format "utilisation_pct = %.2f" [expr { 100.0 * $cell_area / $core_area }]]

# worst arrival from carry in to carry out, port to port, or none
set ends [find_timing_paths -from [get_ports ci] -to [get_ports co] -path_delay max -group_path_count 1]
if { [llength $ends] > 1 } {
  utl::error FLW 902 "mufar: [llength $ends] worst paths from ci to co"
}
if { [llength $ends] == 0 } {
  puts "arrival_ps = none"
} else {
  set arrival [sta::time_sta_ui [[lindex $ends 0] data_arrival_time]]
  puts [format "arrival_ps = %.1f" [expr { 1000.0 * $arrival }]]
}

# Report each edge at co on its own. OpenSTA leaves out an edge that has no
# Liberty table in some stage and times the other edge alone.
foreach edge {rise fall} {
  puts "edge = $edge"
  report_checks -from [get_ports ci] -${edge}_to [get_ports co] -fields {slew cap input_pins} -digits 5
}
