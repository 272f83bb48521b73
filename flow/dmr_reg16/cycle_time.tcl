# the paths that set the slice's cycle time at one corner, on the routed
# slice that signoff extracted
source [file join [file dirname [info script]] read_slice.tcl]

# names hold brackets, which get_cells takes for a bus index
lassign [split $::env(CYCLE_SV_OUTPUT) /] sv_cell sv_pin
set outputs {}
foreach cell [get_cells *] {
  if {[string match "slice\\\[*\\\].data_vote.$sv_cell" [get_full_name $cell]]} {
    lappend outputs [get_pins -of_objects $cell -filter "lib_pin_name == $sv_pin"]
  }
}
if {[llength $outputs] != 16} {
  error "cycle_time.tcl: [llength $outputs] data self-voter outputs, not 16"
}

set registers [all_registers -clock_pins]
set data_pins [all_registers -data_pins]
set fields {-format full_clock_expanded -fields {input_pin} -digits 6}

puts "CYCLE voter path"
report_checks -path_delay max -from $registers -through $outputs -to $data_pins {*}$fields

puts "CYCLE worst path"
report_checks -path_delay max -from $registers -to $data_pins {*}$fields

# latest rising clock arrival at every flip-flop, for copy C's lag
puts "CYCLE latency"
foreach pin $registers {
  set path [sta::vertex_worst_arrival_path_rf [lindex [$pin vertices] 0] rise max]
  if {$path eq "NULL"} {
    error "cycle_time.tcl: no clock arrival at [get_full_name $pin]"
  }
  puts "LATENCY [get_full_name $pin] [format %.6f [expr {[$path arrival] * 1e9}]]"
}
puts "CYCLE end"
