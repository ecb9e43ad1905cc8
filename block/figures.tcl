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

# worst arrival from carry in to carry out, port to port
proc worst_arrival { from to } {
  set ends [find_timing_paths -from $from -to $to -path_delay max -group_path_count 1]
  if { [llength $ends] != 1 } {
    utl::error FLW 902 "mufar: no timed path from $from to $to"
  }
  return [sta::time_sta_ui [[lindex $ends 0] data_arrival_time]]
}
puts [format "carry_ps = %.1f" [expr { 1000.0 * [worst_arrival [get_ports ci] [get_ports co]] }]]
report_checks -from [get_ports ci] -to [get_ports co] -fields {slew cap input_pins} -digits 5
