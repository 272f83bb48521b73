# the repair's buffers join their copies, and every cell is legalised in its
# band again with the changed nets rerouted
source $::env(SLICE_COPIES_TCL)
global_route -start_incremental
detailed_placement
global_route -end_incremental
slice_drop_bands
check_placement -verbose
