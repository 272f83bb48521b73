# Every voter cell is made dont_touch, so that the resizer neither removes nor
# resizes it. That needs three workarounds:
#  - global_connect skips dont_touch instances, so rails are joined before
#    any cell is marked
#  - buffer_ports skips a port with a dont_touch load, and clock tree
#    synthesis stops with ODB-0370 when it reconnects one, so each clock and
#    reset port gets its port buffer here
#  - repair_design stops with RSZ-3006 on a net that has a dont_touch load
#    beside other loads, so each clock and reset net that feeds a voter gets
#    one buffer in front of its flip-flops, and the trees grow from there
# The inserted buffers are dont_touch too, or remove_buffers would take them out.
set block [ord::get_db_block]

proc is_voter {inst} {
  set name [string map {\\ {}} [$inst getName]]
  return [regexp {^(clock_vote|reset_vote|slice\[[0-9]+\]\.(data_vote|vote_a|vote_b))\.} $name]
}

proc load_pins {net want_voters} {
  set pins {}
  foreach iterm [$net getITerms] {
    if {[$iterm isInputSignal] && [is_voter [$iterm getInst]] == $want_voters} {
      lappend pins [get_pins [[$iterm getInst] getName]/[[$iterm getMTerm] getName]]
    }
  }
  return $pins
}

# one sg13g2_buf_4 before the given loads, with the given names
proc buffer_loads {net pins name} {
  set block [ord::get_db_block]
  set before [$block getInsts]
  # insert_buffer crashes in makeNewName without -buffer_name and -net_name,
  # and adds a count to both, so the buffer and its net are renamed after
  insert_buffer -buffer_cell sg13g2_buf_4 -net [$net getName] -load_pins $pins \
    -buffer_name $name -net_name ${name}_out
  set added {}
  foreach inst [$block getInsts] {
    if {$inst ni $before} { lappend added $inst }
  }
  if {[llength $added] != 1} {
    error "dont_touch.tcl: no buffer inserted on [$net getName]"
  }
  set inst [lindex $added 0]
  $inst rename $name
  # clock tree synthesis takes a net with a TIMING buffer for a built tree (CTS-0105)
  $inst setSourceType NETLIST
  [[$inst findITerm X] getNet] rename ${name}_out
  return $inst
}

proc voter_output {name} {
  set inst [[ord::get_db_block] findInst $name]
  if {$inst eq "NULL"} {
    error "dont_touch.tcl: no instance $name"
  }
  foreach iterm [$inst getITerms] {
    if {[$iterm isOutputSignal]} { return [$iterm getNet] }
  }
  error "dont_touch.tcl: $name drives no net"
}

set inserted {}

# port buffers
foreach port {clk_a clk_b rst_n_a rst_n_b} {
  set net [$block findNet $port]
  if {$net eq "NULL"} {
    error "dont_touch.tcl: no net $port"
  }
  lappend inserted [buffer_loads $net [concat [load_pins $net 0] [load_pins $net 1]] ${port}_port]
}

# roots of the flip-flops' trees, behind the voters' pins
set roots [dict create \
  clk_a [[[$block findInst clk_a_port] findITerm X] getNet] \
  clk_b [[[$block findInst clk_b_port] findITerm X] getNet] \
  rst_n_a [[[$block findInst rst_n_a_port] findITerm X] getNet] \
  rst_n_b [[[$block findInst rst_n_b_port] findITerm X] getNet] \
  clk_c [voter_output [expr {[$block findInst clock_vote.out] ne "NULL" ? "clock_vote.out" : "clock_vote.vote"}]] \
  rst_n_c [voter_output [expr {[$block findInst reset_vote.out] ne "NULL" ? "reset_vote.out" : "reset_vote.vote"}]]]
dict for {name net} $roots {
  lappend inserted [buffer_loads $net [load_pins $net 0] ${name}_root]
}

# no other net may mix voter pins with a fanout that repair_design must split
foreach net [$block getNets] {
  if {[$net getSigType] ne "SIGNAL"} continue
  if {[llength [load_pins $net 1]] > 0 && [llength [load_pins $net 0]] >= 8} {
    error "dont_touch.tcl: [$net getName] feeds voters and [llength [load_pins $net 0]] other loads"
  }
}

add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

set voters 0
foreach inst [$block getInsts] {
  if {[is_voter $inst]} {
    $inst setDoNotTouch 1
    incr voters
  }
}
foreach inst $inserted {
  $inst setDoNotTouch 1
}
if {$voters == 0} {
  error "dont_touch.tcl: no voter instance found"
}
puts "dont_touch.tcl: $voters voter cells, [llength $inserted] buffers inserted"
