* ev_tap_bias supply leakage and VNW capacitance across the VNW window
* The cell has no devices. Magic extracts no well junction, so the figures hold the
* wiring between the three supplies only.

* SUPPLIES, VNW STEPS FROM ONE WINDOW EDGE TO THE OTHER
vvdd vdd 0 {vdd}
vvss vss 0 0
vvnw vnw 0 pwl(0 {vdd-0.3} 10n {vdd-0.3} 11n {vdd+0.3})

xdut vdd vnw vss ev_tap_bias

.tran 10p 20n

* LEAKAGE ON BOTH PLATEAUS
.meas tran vdd_low avg i(vvdd) from=5n to=10n
.meas tran vnw_low avg i(vvnw) from=5n to=10n
.meas tran vss_low avg i(vvss) from=5n to=10n
.meas tran vdd_high avg i(vvdd) from=15n to=20n
.meas tran vnw_high avg i(vvnw) from=15n to=20n
.meas tran vss_high avg i(vvss) from=15n to=20n
.meas tran leak_pa param='1e12*max(max(max(abs(vdd_low), abs(vnw_low)), max(abs(vss_low), abs(vdd_high))), max(abs(vnw_high), abs(vss_high)))'

* VNW CAPACITANCE, CHARGE OVER THE 0.6 V STEP
.meas tran q_vnw integ i(vvnw) from=9n to=13n
.meas tran c_vnw_ff param='1e15*abs(q_vnw)/0.6'
.end
