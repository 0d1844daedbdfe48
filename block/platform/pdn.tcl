# GLOBAL CONNECTIONS
source $::env(PLATFORM_DIR)/connect.tcl

# VDD AND VSS GRID
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {Metal4}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -followpins
add_pdn_stripe -grid {grid} -layer {Metal4} -width {0.8} -spacing {1.6} -pitch {28.8} -offset {6.0}
add_pdn_connect -grid {grid} -layers {Metal1 Metal4}

# VNW is neither followpin nor block pin to pdngen, so vnw_grid.tcl draws it after pdngen.
