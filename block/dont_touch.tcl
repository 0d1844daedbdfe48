# global_connect skips a dont_touch instance, so the supply pins are joined first.
source $::env(PLATFORM_DIR)/connect.tcl

# The flow must neither delete a buffer nor swap a drive, so the block keeps every row cell.
set_dont_touch [get_cells *]
