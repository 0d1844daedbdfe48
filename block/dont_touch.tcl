# global_connect skips a dont_touch instance, so the supply pins are joined first.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
add_global_connection -net {VNW} -pin_pattern {^VNW$} -power
global_connect

# The flow must neither delete a buffer nor swap a drive, so the block keeps every row cell.
set_dont_touch [get_cells *]
