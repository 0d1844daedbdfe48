* evwell body-bias trial, ev_inv_1 at VNW = VDD and at VNW = 0, sg13g2_inv_1 beside them
* The thesis's annex II trial at its supply of 0.5 V. VNW = 0 lies outside the VNW window of
* VDD - 0.3 V to VDD + 0.3 V, so this is a simulation study and no operating point of the library.
* Each circuit is the thesis inverter bench with its own supplies. evwell/thesis.py reads the file
* written below.

* SUPPLIES
vvdd vdd 0 {vdd}
vvss vss 0 0
vnormal_vdd normal_vdd 0 {vdd}
vnormal_vnw normal_vnw 0 {vdd}
vinverted_vdd inverted_vdd 0 {vdd}
vinverted_vnw inverted_vnw 0 0
vkit_vdd kit_vdd 0 {vdd}

* THESIS PULSE, ANNEX III
vin in 0 dc 0 pulse(0 {vdd} 25n 3n 3n 47n 100n)

* PMOS BODY AT VDD, THE LOAD COPY LIKEWISE
xnormal in out_normal normal_vdd normal_vnw vss ev_inv_1
xnormal_load out_normal out_normal_load vdd vdd vss ev_inv_1
cnormal_load out_normal_load 0 10f

* PMOS BODY AT VSS, THE LOAD COPY LIKEWISE
xinverted in out_inverted inverted_vdd inverted_vnw vss ev_inv_1
xinverted_load out_inverted out_inverted_load vdd 0 vss ev_inv_1
cinverted_load out_inverted_load 0 10f

* KIT CELL, NWELL TIED TO VDD INSIDE
xkit out_kit in kit_vdd vss sg13g2_inv_1
xkit_load out_kit_load out_kit vdd vss sg13g2_inv_1
ckit_load out_kit_load 0 10f

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option trtol=1 reltol=1e-4
tran 50p 1u
let p_normal = -(v(normal_vdd) * i(vnormal_vdd) + v(normal_vnw) * i(vnormal_vnw))
let p_inverted = -(v(inverted_vdd) * i(vinverted_vdd) + v(inverted_vnw) * i(vinverted_vnw))
let p_kit = -v(kit_vdd) * i(vkit_vdd)
wrdata bias_tran.txt v(vdd) v(in) v(out_normal) v(out_inverted) v(out_kit) p_normal p_inverted p_kit
.endc
.end
