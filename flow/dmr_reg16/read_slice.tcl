# the routed slice that signoff extracted, at one corner, with its SDC
foreach lib $::env(SLICE_STA_LIBS) {
  read_liberty $lib
}
read_db $::env(SLICE_STA_ODB)

# the SPEF names its own hierarchy divider
sta::set_path_divider [lindex [exec grep -m1 DIVIDER $::env(SLICE_STA_SPEF)] 1]
read_spef $::env(SLICE_STA_SPEF)
sta::set_path_divider /

set ::clock_tree_built 1
source $::env(SLICE_STA_SDC)
