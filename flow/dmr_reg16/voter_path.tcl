# the worst register-to-register path of one bit from copy A through its MAJ3
# voter vote_a, the multiplexer and its self-voter to copy C, on the routed
# slice that signoff extracted, at the slow corner
source [file join [file dirname [info script]] read_slice.tcl]

# names hold brackets, which get_cells takes for a bus index, so they are
# matched here by string match
proc bit_cells {bit pattern} {
  set found {}
  foreach cell [get_cells *] {
    if {[string match "slice\\\[$bit\\\].$pattern" [get_full_name $cell]]} { lappend found $cell }
  }
  return $found
}

proc bit_pin {cells pin} {
  if {[llength $cells] != 1} { return {} }
  return [get_pins -of_objects $cells -filter "lib_pin_name == $pin"]
}

set bit $::env(VOTER_PATH_BIT)
lassign $::env(VOTER_PATH_OUTPUTS) maj3_output sv_output
set copy_a [bit_cells $bit copy_a*]
set copy_c [bit_cells $bit copy_c*]
set maj3 [bit_pin [bit_cells $bit vote_a.[file dirname $maj3_output]] [file tail $maj3_output]]
set sv [bit_pin [bit_cells $bit data_vote.[file dirname $sv_output]] [file tail $sv_output]]
foreach {name found} [list "copy A" $copy_a "copy C" $copy_c "MAJ3 output" $maj3 "self-voter output" $sv] {
  if {[llength $found] != 1} {
    error "voter_path.tcl: bit $bit has [llength $found] matches for its $name"
  }
}

report_checks -path_delay max -from $copy_a -through $maj3 -through $sv -to [bit_pin $copy_c D] \
  -fields {input_pin slew cap} -digits 4 > $::env(VOTER_PATH_REPORT)
