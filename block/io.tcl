# OUTPUTS ON THE SIDE THEY NAME
set_io_pin_constraint -pin_names [get_ports {north[*]}] -region top:*
set_io_pin_constraint -pin_names [get_ports {east[*]}] -region right:*
set_io_pin_constraint -pin_names [get_ports {south[*]}] -region bottom:*
set_io_pin_constraint -pin_names [get_ports {west[*] data_in[*] tied[*]}] -region left:*
