# the tree's buffers and then the repair's join their copies before legalisation
source $::env(SLICE_COPIES_TCL)

# port delays count from the mean arrival of the built tree
set ::clock_tree_built 1
source $::env(SLICE_SDC)

repair_timing_helper
source $::env(SLICE_COPIES_TCL)

set result [catch { detailed_placement } message]
if {$result != 0} {
  error "post_cts.tcl: detailed placement failed after repair: $message"
}
slice_drop_bands
check_placement -verbose
