IBDUAL := $(abspath $(dir $(DESIGN_CONFIG))../..)

export DESIGN_NAME = cellblock
export DESIGN_NICKNAME = cellblock
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(IBDUAL)/rtl/cellblock.v $(IBDUAL)/verilog/ibdual_tap_1.v
export SDC_FILE = $(IBDUAL)/flow/cellblock/cellblock.sdc

# a tap has no Liberty, so synthesis reads its empty module and keeps it as a black box
export SYNTH_BLACKBOXES = ibdual_tap_1

IBDUAL_LEFS := $(sort $(wildcard $(IBDUAL)/lef/ibdual_*_?.lef))
export ADDITIONAL_LEFS = $(IBDUAL)/lef/ibdual_site.lef $(IBDUAL_LEFS) $(IBDUAL)/lef/ibdual_hybrid_site.lef
export ADDITIONAL_GDS = $(patsubst $(IBDUAL)/lef/%.lef,$(IBDUAL)/build/gds/%.gds,$(IBDUAL_LEFS))
export ADDITIONAL_TYP_LIBS = $(IBDUAL)/lib/ibdual_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(IBDUAL)/lib/ibdual_slow_1p08V_125C.lib

# one CoreSite row and one flipped ibdual_site row in each pattern; the platform
# sets PLACE_SITE after this file is read
override export PLACE_SITE = ibdual_hybrid_site
export DIE_AREA = 0 0 150 150
export CORE_AREA = 25 25 125 125

# the resizer takes ibdual_inv_1 for an inverter and the voters for spare logic
export DONT_USE_CELLS += ibdual_*
export PRE_FLOORPLAN_TCL = $(IBDUAL)/flow/cellblock/dont_touch.tcl
export POST_FLOORPLAN_TCL = $(IBDUAL)/flow/cellblock/gaps.tcl

# decap cells break M1.b, so fill cells only
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 ibdual_fill_1 ibdual_fill_2

# balance_row_usage crashes on hybrid rows
export BALANCE_ROWS = 0

# improve_placement stops with "bad optional access" on hybrid rows
export ENABLE_DPO = 0
