* evwell thesis inverter bench, ev_inv_1 beside sg13g2_inv_1
* The arrangement is the thesis's annex III bench. Each cell under test has supply sources of its own,
* so that its power is its own. evwell/thesis.py reads the files written below.

* SUPPLIES
vvdd vdd 0 {vdd}
vvss vss 0 0
vdut_vdd dut_vdd 0 {vdd}
vdut_vnw dut_vnw 0 {vdd}
vkit_vdd kit_vdd 0 {vdd}

* THESIS PULSE, ANNEX III
vin in 0 dc 0 pulse(0 {vdd} 25n 3n 3n 47n 100n)

* FAST PULSE FOR THE COMPARISON WITH THE KIT
vfast fast 0 dc 0 pulse(0 {vdd} 25n 50p 50p 49.95n 100n)

* EACH CELL UNDER TEST DRIVES A COPY OF ITSELF THAT DRIVES 10 FF
xdut in out dut_vdd dut_vnw vss ev_inv_1
xdut_load out out_load vdd vdd vss ev_inv_1
cdut_load out_load 0 10f
xkit out_kit in kit_vdd vss sg13g2_inv_1
xkit_load out_kit_load out_kit vdd vss sg13g2_inv_1
ckit_load out_kit_load 0 10f

* AT 50 PS EDGES EACH CELL DRIVES 10 FF
xdut_fast fast out_fast vdd vdd vss ev_inv_1
cdut_fast out_fast 0 10f
xkit_fast out_kit_fast fast vdd vss sg13g2_inv_1
ckit_fast out_kit_fast 0 10f

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
op
let supply = v(vdd)
dc vin 0 $&supply 1m
wrdata thesis_dc.txt v(vdd) v(in) v(out) v(out_kit)
* Fixed steps of 2 ps give the same figures within 1 %, at 25 times the cost.
option trtol=1 reltol=1e-4
tran 50p 1u
let p_dut = -(v(dut_vdd) * i(vdut_vdd) + v(dut_vnw) * i(vdut_vnw))
let p_kit = -v(kit_vdd) * i(vkit_vdd)
wrdata thesis_tran.txt v(vdd) v(in) v(out) v(out_kit) p_dut p_kit v(fast) v(out_fast) v(out_kit_fast)
.endc
.end
