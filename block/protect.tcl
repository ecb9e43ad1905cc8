# protect the block's own cells from the repair steps

# Connect the supplies first, because global_connect skips a dont-touch instance.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

# Keep every Mufar instance and the kit cells of the source netlist, because the
# repair steps see the adders as equivalent and remove buffers behind the muxes.
set kept 0
foreach inst [[ord::get_db_block] getInsts] {
  set master [[$inst getMaster] getName]
  set name [$inst getName]
  if { [string match mufar_* $master] || [regexp $::env(MUFAR_KEEP_INSTS) $name] } {
    $inst setDoNotTouch 1
    incr kept
  }
}
puts "mufar: $kept instances set dont_touch"
