# OpenROAD takes a cell with Z = A for a buffer and may remove or swap ibdual
# cells, so the voters, inverter and tap are dont_touch. global_connect skips
# dont_touch instances, so their rails are joined first.
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

# The flip-flop is left free, because repair buffers its clock and reset nets
# and cannot reconnect a pin of a dont_touch instance; DONT_USE_CELLS keeps the
# resizer from swapping it.
foreach inst [[ord::get_db_block] getInsts] {
  set master [[$inst getMaster] getName]
  if {[string match ibdual_* $master] && ![string match ibdual_dfrbpq_* $master]} {
    $inst setDoNotTouch 1
  }
}
