current_design dmr_reg16
source /opt/signoff/sdc.tcl

if {![info exists ::env(SLICE_VARIANT)] || $::env(SLICE_VARIANT) ni {kit ibdual}} {
  error "dmr_reg16.sdc: SLICE_VARIANT must be kit or ibdual"
}

# clk_a and clk_b are two copies of one clock
set clk_period 5.0
create_clock -name clk_a -period $clk_period [get_ports clk_a]
create_clock -name clk_b -period $clk_period [get_ports clk_b]

# The setup uncertainty is W_SET. A transient on one data copy holds the
# self-voter until it ends, so data must settle W_SET before the edge.
set_clock_uncertainty -setup 1.0 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# The writer launches d and we on the falling edge. They stay valid 1.2 ns
# after each rising edge, W_SET plus skew, and settle by 2.5 ns.
foreach copy {a b} {
  set outside [at_mean_arrival clk_$copy]
  set inputs [get_ports "we_$copy d_$copy* rst_n_$copy"]
  set_input_delay {*}$outside -max 2.5 $inputs
  set_input_delay {*}$outside -min 1.2 $inputs
  set_output_delay {*}$outside -max 1.5 [get_ports q_$copy*]
  set_output_delay {*}$outside -min 0.0 [get_ports q_$copy*]
}

if {$::env(SLICE_VARIANT) eq "kit"} {
  # Each self-voter of the kit variant is a loop of three gates. OpenSTA cuts
  # it at the o21ai's B1 to Y arc, the feedback, which is disabled by name.
  set_disable_timing -from B1 -to Y [get_cells {clock_vote.feedback reset_vote.feedback}]
  for {set bit 0} {$bit < 16} {incr bit} {
    # feedback arc of bit $bit's data self-voter
    set_disable_timing -from B1 -to Y [get_cells "slice\\\[$bit\\\].data_vote.feedback"]
  }
}
