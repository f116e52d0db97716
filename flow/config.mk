export DESIGN_NAME = pll_control
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES      = $(sort $(wildcard $(DESIGN_DIR)/rtl/*.sv))
export SDC_FILE           = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The platform reads the period for abc from the SDC's text, which names it by variable here.
export ABC_CLOCK_PERIOD_IN_PS = 12500

# CORNERS
# Repair sees both Liberty corners. The hold margin covers the 5% derate, which repair does not apply.
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.15

# FLOORPLAN
# The power ring needs a core of 100 um or more, 20 um inside the die. The core is filled to
# about 44%, where detailed routing took half the time that it took at 62%.
export DIE_AREA      = 0 0 330 330
export CORE_AREA     = 20 20 310 310
export PLACE_DENSITY = 0.5
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# CLOCK TREE
# Liberty limits fanout to 8, which binds the tree's leaves as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
# The platform's tracks miss the cells' grid, so the tracks are remade at the cell pitches.
export MAKE_TRACKS   = $(DESIGN_DIR)/tracks.tcl
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
