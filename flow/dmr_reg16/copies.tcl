# Copy bands: three fence regions across every row, copies A, C and B from
# left to right, with five empty sites between neighbours. Every instance
# joins its copy's group, by the rule of python3 -m ibdual.slice.copies, so
# that placement keeps it in its band. Sourcing the file makes the bands if
# they are missing and joins every instance that is not in its group.
#
# The bands stand only while the project's hooks legalise and while global
# placement runs. Detailed placement finds no legal site for a cell of no
# group once every site outside the strips is fenced, and the buffers of
# clock tree synthesis and global routing's repair are legalised inside
# those steps before a hook can join them to a group. check_placement also
# stops with a vector range error when a region lies over hybrid rows.
proc slice_bands {strip} {
  set block [ord::get_db_block]
  if {[llength [$block getRegions]] > 0} {
    return
  }
  set rows [$block getRows]
  if {[llength $rows] == 0} {
    error "copies.tcl: no rows to place bands in"
  }
  set box [[lindex $rows 0] getBBox]
  set left [$box xMin]
  set right [$box xMax]
  set bottom [$box yMin]
  set top [$box yMax]
  set site_width [[[lindex $rows 0] getSite] getWidth]
  foreach row $rows {
    set box [$row getBBox]
    if {[[$row getSite] getWidth] != $site_width} {
      error "copies.tcl: rows of unequal site widths"
    }
    set left [expr {min($left, [$box xMin])}]
    set right [expr {max($right, [$box xMax])}]
    set bottom [expr {min($bottom, [$box yMin])}]
    set top [expr {max($top, [$box yMax])}]
  }

  set sites [expr {($right - $left) / $site_width}]
  set band [expr {($sites - 2 * $strip) / 3}]
  set edges [list $left [expr {$left + $band * $site_width}]]
  lappend edges [expr {[lindex $edges 1] + $strip * $site_width}]
  lappend edges [expr {[lindex $edges 2] + $band * $site_width}]
  lappend edges [expr {[lindex $edges 3] + $strip * $site_width}] $right

  foreach copy {a c b} {x0 x1} $edges {
    set region [odb::dbRegion_create $block band_$copy]
    $region setRegionType EXCLUSIVE
    odb::dbBox_create $region $x0 $bottom $x1 $top
    odb::dbGroup_create $region copy_$copy
    puts "copy [string toupper $copy]: band from [ord::dbu_to_microns $x0] to [ord::dbu_to_microns $x1] um"
  }
}

proc is_fill {inst} {
  return [regexp {^(sg13g2|ibdual)_fill_[0-9]+$} [[$inst getMaster] getName]]
}

# returns the number of instances that joined a group
proc slice_join_groups {} {
  set block [ord::get_db_block]
  set netlist $::env(OBJECTS_DIR)/copies.v
  set listing $::env(OBJECTS_DIR)/copies.txt
  file delete -force $listing
  write_verilog $netlist
  if {[catch {exec env PYTHONPATH=$::env(SLICE_ROOT) $::env(SLICE_PYTHON) -m ibdual.slice.copies \
                 --netlist $netlist --lef {*}$::env(SLICE_LEFS) --out $listing 2>@1} message]} {
    error "copies.tcl: $message"
  }
  set copies [dict create]
  set file [open $listing]
  foreach line [split [read $file] "\n"] {
    if {[llength $line] == 2} {
      dict set copies [lindex $line 0] [lindex $line 1]
    } elseif {$line ne {}} {
      close $file
      error "copies.tcl: unread line '$line' in $listing"
    }
  }
  close $file

  set joined 0
  foreach inst [$block getInsts] {
    if {[is_fill $inst]} {
      continue
    }
    set name [string map {\\ {}} [$inst getName]]
    if {![dict exists $copies $name]} {
      error "copies.tcl: $name has no copy"
    }
    set group [$block findGroup copy_[string tolower [dict get $copies $name]]]
    if {$group eq "NULL"} {
      error "copies.tcl: no group for copy [dict get $copies $name]"
    }
    set current [$inst getGroup]
    if {$current ne "NULL" && [$current getName] eq [$group getName]} {
      continue
    }
    if {$current ne "NULL"} {
      $current removeInst $inst
    }
    $group addInst $inst
    incr joined
  }
  puts "copy groups: $joined instances joined"
  return $joined
}

proc slice_drop_bands {} {
  set block [ord::get_db_block]
  foreach group [$block getGroups] {
    odb::dbGroup_destroy $group
  }
  foreach region [$block getRegions] {
    odb::dbRegion_destroy $region
  }
}

slice_bands 5
set ::slice_joined [slice_join_groups]
