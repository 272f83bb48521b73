# the variant's mapping file replaces the voter modules of the RTL; hierarchy
# -check stops the run if the file lacks one of them
if {![info exists ::env(SLICE_VOTERS)] || ![file exists $::env(SLICE_VOTERS)]} {
  error "voters.tcl: no mapping file for the slice's voters"
}
delete dmr_maj3 dmr_selfvoter
read_verilog -defer $::env(SLICE_VOTERS)
hierarchy -check -top $::env(DESIGN_NAME)
