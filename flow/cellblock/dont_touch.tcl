# OpenROAD takes a cell with Z = A for a buffer and may remove or swap ibdual
# cells, so every one is dont_touch. global_connect skips dont_touch instances,
# so their rails are joined first.
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

foreach inst [[ord::get_db_block] getInsts] {
  if {[string match ibdual_* [[$inst getMaster] getName]]} {
    $inst setDoNotTouch 1
  }
}
