# Fillers come after routing, so their VDD, VSS and VNW pins are joined here.
global_connect
