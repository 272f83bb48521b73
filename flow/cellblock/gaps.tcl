# invert0, agree0, vote0 and tap0 are held in one ibdual row with one, two and
# three empty sites between them, which the filler step must fill
set block [ord::get_db_block]
set rows {}
foreach row [$block getRows] {
  if {[[$row getSite] getName] eq "ibdual_site"} {
    lappend rows $row
  }
}
if {[llength $rows] == 0} {
  error "gaps.tcl: the floorplan has no ibdual_site row"
}

set row [lindex $rows [expr {[llength $rows] / 2}]]
set site [[$row getSite] getWidth]
lassign [$row getOrigin] x y
set x [expr {$x + 20 * $site}]

foreach {name gap} {invert0 1 agree0 2 vote0 3 tap0 0} {
  set inst [$block findInst $name]
  if {$inst eq "NULL"} {
    error "gaps.tcl: no instance $name"
  }
  $inst setOrient [$row getOrient]
  $inst setLocation $x $y
  $inst setPlacementStatus FIRM
  set x [expr {$x + [[$inst getMaster] getWidth] + $gap * $site}]
}
