# place one cell of each Mufar kind under a TopMetal1 stripe

# The power grid drops its Via1-to-TopMetal1 stacks on the Metal1 rails where a
# stripe crosses them, so one cell of each kind is fixed there before global
# placement to prove that its rails take the stack.
set block [ord::get_db_block]
set core [$block getCoreArea]

# TopMetal1 stripes that cross the rows
set stripes {}
foreach net [$block getNets] {
  if { [$net getSigType] ne "POWER" && [$net getSigType] ne "GROUND" } {
    continue
  }
  foreach swire [$net getSWires] {
    foreach box [$swire getWires] {
      if { [$box isVia] || [[$box getTechLayer] getName] ne "TopMetal1" } {
        continue
      }
      if { [$box xMin] >= [$core xMin] && [$box xMax] <= [$core xMax]
           && [$box getDY] > [$box getDX] } {
        lappend stripes [list [$box xMin] [$box xMax]]
      }
    }
  }
}
if { [llength $stripes] == 0 } {
  utl::error FLW 901 "mufar: no TopMetal1 stripe crosses the core"
}
set stripe [lindex [lsort -integer -index 0 $stripes] 0]
set stripe_centre [expr { ([lindex $stripe 0] + [lindex $stripe 1]) / 2 }]

# first instance of each Mufar master, by name
set chosen {}
foreach inst [$block getInsts] {
  set master [[$inst getMaster] getName]
  if { ![string match mufar_* $master] } {
    continue
  }
  if { ![dict exists $chosen $master]
       || [string compare [$inst getName] [[dict get $chosen $master] getName]] < 0 } {
    dict set chosen $master $inst
  }
}

# one row each around the middle of the core, centred on the stripe
set rows [lsort -command { apply {{a b} { expr { [[$a getBBox] yMin] - [[$b getBBox] yMin] } }} } \
  [$block getRows]]
if { [dict size $chosen] > [llength $rows] } {
  utl::error FLW 903 "mufar: [dict size $chosen] cells to fix under the stripe, [llength $rows] rows"
}
set row_index [expr { ([llength $rows] - [dict size $chosen]) / 2 }]
foreach master [lsort [dict keys $chosen]] {
  set inst [dict get $chosen $master]
  set row [lindex $rows $row_index]
  set site_width [[$row getSite] getWidth]
  set origin_x [lindex [$row getOrigin] 0]
  set width [[$inst getMaster] getWidth]
  set sites [expr { round(double($stripe_centre - $width / 2 - $origin_x) / $site_width) }]
  set x [expr { $origin_x + $sites * $site_width }]
  $inst setOrient [$row getOrient]
  $inst setLocation $x [lindex [$row getOrigin] 1]
  $inst setPlacementStatus FIRM
  puts "mufar: [$inst getName] ($master) fixed at [expr { double($x) / [$block getDbUnitsPerMicron] }] um in row [$row getName]"
  incr row_index
}
