# OURS
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/ours_ss.lib
export PLACE_SITE = evwell_site
