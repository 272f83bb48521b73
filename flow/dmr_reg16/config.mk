IBDUAL := $(abspath $(dir $(DESIGN_CONFIG))../..)

ifeq ($(filter $(SLICE_VARIANT),kit ibdual),)
  $(error SLICE_VARIANT is "$(SLICE_VARIANT)"; it must be kit or ibdual)
endif
export SLICE_VARIANT

export DESIGN_NAME = dmr_reg16
export DESIGN_NICKNAME = dmr_reg16_$(SLICE_VARIANT)
export PLATFORM = ihp-sg13g2

# the variant's mapping file replaces the RTL's voter modules after reading
export VERILOG_FILES = $(IBDUAL)/rtl/dmr_reg16.v
export SLICE_VOTERS = $(IBDUAL)/rtl/dmr_voters_$(SLICE_VARIANT).v
export SYNTH_CANONICALIZE_TCL = $(IBDUAL)/flow/dmr_reg16/voters.tcl
export SDC_FILE = $(IBDUAL)/flow/dmr_reg16/dmr_reg16.sdc
export SLICE_SDC = $(SDC_FILE)

# both variants read the same libraries, so they differ only in voters and rows
IBDUAL_LEFS := $(sort $(wildcard $(IBDUAL)/lef/ibdual_*_?.lef))
export ADDITIONAL_LEFS = $(IBDUAL)/lef/ibdual_site.lef $(IBDUAL_LEFS) $(IBDUAL)/lef/ibdual_hybrid_site.lef
export ADDITIONAL_GDS = $(patsubst $(IBDUAL)/lef/%.lef,$(IBDUAL)/build/gds/%.gds,$(IBDUAL_LEFS))
export ADDITIONAL_TYP_LIBS = $(IBDUAL)/lib/ibdual_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(IBDUAL)/lib/ibdual_slow_1p08V_125C.lib
export ADDITIONAL_FAST_LIBS = $(IBDUAL)/lib/ibdual_fast_1p32V_m40C.lib
export CORNERS = slow fast

export DIE_AREA = 0 0 200 200
export CORE_AREA = 25 25 175 175

ifeq ($(SLICE_VARIANT),ibdual)
  # one CoreSite row and one flipped ibdual_site row in each pattern; the
  # platform sets PLACE_SITE after this file is read
  override export PLACE_SITE = ibdual_hybrid_site
  export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 ibdual_fill_1 ibdual_fill_2
else
  export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
endif

# the voters stay as mapped, out of the resizer's reach
export DONT_USE_CELLS += ibdual_*
export PRE_FLOORPLAN_TCL = $(IBDUAL)/flow/dmr_reg16/dont_touch.tcl

# Copy bands: every instance joins its copy's fence region after each step
# that adds cells, and is legalised in its band in these hooks.
export SLICE_ROOT = $(IBDUAL)
export SLICE_PYTHON ?= python3
export SLICE_LEFS = $(FLOW_HOME)/platforms/$(PLATFORM)/lef/sg13g2_stdcell.lef $(IBDUAL_LEFS)
export SLICE_COPIES_TCL = $(IBDUAL)/flow/dmr_reg16/copies.tcl
export POST_FLOORPLAN_TCL = $(SLICE_COPIES_TCL)
export DONT_BUFFER_PORTS = 1
export POST_GLOBAL_PLACE_TCL = $(IBDUAL)/flow/dmr_reg16/global_place.tcl
export POST_RESIZE_TCL = $(SLICE_COPIES_TCL)
export PRE_DETAIL_PLACE_TCL = $(IBDUAL)/flow/dmr_reg16/detail_place.tcl
export POST_GLOBAL_ROUTE_TCL = $(IBDUAL)/flow/dmr_reg16/global_route.tcl

# Clock tree synthesis crashes on a tree that runs through the kit variant's
# looped self-voter, and repair_design leaves clock nets alone. Both variants
# build trees below the root buffers of dont_touch.tcl, behind the voters,
# with no insertion delay.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -sink_clustering_size 8 \
  -distance_between_buffers 100 -clk_nets {clk_a_root_out clk_b_root_out clk_c_root_out} -no_insertion_delay

# port budgets follow the built tree, so the SDC is read again before repair
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(IBDUAL)/flow/dmr_reg16/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.05

# balance_row_usage crashes and improve_placement stops with "bad optional
# access" on hybrid rows; both variants skip them
export BALANCE_ROWS = 0
export ENABLE_DPO = 0
