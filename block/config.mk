BLOCK_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = evwell_block
export DESIGN_NICKNAME = evwell_block
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(BLOCK_DIR)evwell_block.v
export SDC_FILE = $(BLOCK_DIR)evwell_block.sdc

# FLOORPLAN
export CORE_UTILIZATION = 45
export CORE_ASPECT_RATIO = 1
export IO_CONSTRAINTS = $(BLOCK_DIR)io.tcl
export PRE_FLOORPLAN_TCL = $(BLOCK_DIR)dont_touch.tcl
export POST_PDN_TCL = $(BLOCK_DIR)vnw_grid.tcl

# PLACE AND ROUTE
export PLACE_DENSITY = 0.60
export OR_SEED = 7
export POST_FILLCELL_TCL = $(BLOCK_DIR)connect_fill.tcl
