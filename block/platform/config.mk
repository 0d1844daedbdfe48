# OUR CELLS IN PLACE OF THE KIT'S
export SC_LEF = $(PLATFORM_DIR)/lef/evwell.lef
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/evwell_ss.lib
export FAST_LIB_FILES =   # no fast corner yet
export TYP_LIB_FILES = $(PLATFORM_DIR)/lib/evwell_tt.lib
export GDS_FILES = $(wildcard $(PLATFORM_DIR)/gds/ev_*.gds)
export DONT_USE_CELLS = ev_tap_bias ev_fill_1
export FILL_CELLS = ev_fill_1

# SYNTHESIS
export TIEHI_CELL_AND_PORT = ev_tiehi L_HI
export TIELO_CELL_AND_PORT = ev_tielo L_LO
export MIN_BUF_CELL_AND_PORTS = ev_buf_2 A X
export ABC_DRIVER_CELL = ev_buf_2

# FLOORPLAN
export PLACE_SITE = evwell_site
export CORE_MARGIN = 4.8
export PDN_TCL = $(PLATFORM_DIR)/pdn.tcl
export TAPCELL_TCL = $(PLATFORM_DIR)/tapcell.tcl
