# port delays count from the mean arrival of the built tree
set ::clock_tree_built 1
source $::env(SLICE_SDC)

repair_timing_helper

set result [catch { detailed_placement } message]
if {$result != 0} {
  error "post_cts.tcl: detailed placement failed after repair: $message"
}
check_placement -verbose
