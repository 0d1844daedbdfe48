# Process node
export PROCESS = nokit

export LOAD_ADDITIONAL_FILES ?= 1
ifneq ($(FOOTPRINT_TCL),)
  export ADDITIONAL_LEFS += $(PLATFORM_DIR)/lef/io.lef
  export PLACE_DENSITY = 0.5
endif
export SC_LEF ?= $(PLATFORM_DIR)/lef/kit_stdcell.lef

export SLOW_LIB_FILES ?= $(PLATFORM_DIR)/lib/kit_slow.lib \
                         $(ADDITIONAL_SLOW_LIBS)
export DONT_USE_CELLS += \
kit_lgcp_1 \
kit_sighold

export TIEHI_CELL_AND_PORT = kit_tiehi L_HI
export PLACE_SITE = CoreSite
export PLACE_DENSITY ?= 0.65
