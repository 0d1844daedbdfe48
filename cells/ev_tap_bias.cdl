* ev_tap_bias, well tap: VNW to the ntap band, VSS to the ptap band, a via landing for the VNW grid
.SUBCKT ev_tap_bias VDD VNW VSS
*.PININFO VDD:B VNW:B VSS:B
.ENDS
