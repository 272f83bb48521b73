# cells are legalised in their bands here, and the flow's own legalisation
# and check that follow find each of them legal where it stands
source $::env(SLICE_COPIES_TCL)
detailed_placement
slice_drop_bands
