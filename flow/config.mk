# OpenROAD flow of the calibration logic
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME     = yards_cal
export DESIGN_NICKNAME = yards_cal
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(FLOW_DIR)/../rtl/yards_cal.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# Area mapping, since the period leaves ample slack
export ABC_AREA = 1

# Corners
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
# The stock power ring needs a core of 100 um or more, placed 20 um inside the die.
# The core's corners sit on the site grid (0.48 um by 3.78 um), where the
# floorplan would otherwise snap them inwards.
export DIE_AREA  = 0 0 141.12 147.42
export CORE_AREA = 20.16 22.68 120.96 124.74
export PLACE_DENSITY = 0.7

# Clock tree
# Liberty limits every net to a fanout of 8, the clock too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing
# The platform's tracks miss the cells' grid, so tracks.tcl lays them on the
# 0.48 um by 0.42 um grid of the cells. FASTROUTE_TCL is emptied so that the flow
# takes the layer adjustment below in place of the platform's 0.05.
export MAKE_TRACKS               = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL             =
export ROUTING_LAYER_ADJUSTMENT  = 0.3
export OR_SEED                   = 1

# Fill
# The platform's list adds decap cells, whose Metal1 fills most of the cell.
# Fill is placed after detailed routing, where those shapes can meet wires.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
