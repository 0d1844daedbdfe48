* ev_inv_1 delay against VNW trim at ss, 1.08 V, 125 C
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
* The kit devices are subcircuits, so run.py writes this copy of cells/ev_inv_1.cdl
* with X instances in place of M.
.include ev_inv_1.spice
.temp 125
.param vdd=1.08
.param ramp={50p/0.6}
.option reltol=1e-4

* SUPPLIES
vvdd vdd 0 {vdd}
vvnw vnw 0 {vdd}
vvss vss 0 0

* INPUT, 50 PS 20-80 %
va a 0 pwl(0 0 1n 0 {1n+ramp} {vdd} 3n {vdd} {3n+ramp} 0)

* 10 FF LOAD
xcap a ycap vdd vnw vss ev_inv_1
ccap ycap 0 10f

* FANOUT OF ONE, COPY DRIVES 10 FF
xfo1 a yfo1 vdd vnw vss ev_inv_1
xcopy yfo1 ycopy vdd vnw vss ev_inv_1
ccopy ycopy 0 10f

.control
set num_threads=1
let half = 1.08 / 2
foreach offset -0.3 0 0.3
  let vnw = 1.08 + $offset
  alter vvnw dc = $&vnw

* PMOS threshold with A low, so at VSG = VDD and VSD near zero. It is kept in a
* shell variable because the tran below opens a new plot.
  op
  let vth = @n.xcap.xmp1.nsg13_lv_pmos[vth]
  set vth = "$&vth"

  tran 0.2p 5n
  meas tran fall_cap trig v(a) val=$&half rise=1 targ v(ycap) val=$&half fall=1
  meas tran rise_cap trig v(a) val=$&half fall=1 targ v(ycap) val=$&half rise=1
  meas tran fall_fo1 trig v(a) val=$&half rise=1 targ v(yfo1) val=$&half fall=1
  meas tran rise_fo1 trig v(a) val=$&half fall=1 targ v(yfo1) val=$&half rise=1
  echo "RESULT vnw_offset=$offset vth=$vth rise_cap=$&rise_cap fall_cap=$&fall_cap rise_fo1=$&rise_fo1 fall_fo1=$&fall_fo1"
end
quit
.endc
.end
