* ev_dff_qqn CLK to Q and energy at tt, a plain transient beside the sizer's clocked bench
.lib cornerMOSlv.lib mos_tt
.include ev_dff_qqn.spice
.temp 25
.option reltol=1e-4

vdd vdd 0 1.2

* CLK rises at 1, 4 and 7 ns and falls at 2.5, 5.5 and 8.5 ns (50 % points); every ramp is 100 ps, 60 ps from
* 20 to 80 %
vclk clk 0 pwl(0 0 0.95n 0 1.05n 1.2 2.45n 1.2 2.55n 0 3.95n 0 4.05n 1.2 5.45n 1.2 5.55n 0 6.95n 0 7.05n 1.2
+ 8.45n 1.2 8.55n 0)

* D rises 1 ns ahead of the edge at 4 ns and falls 1 ns ahead of the edge at 7 ns
vd d 0 pwl(0 0 2.95n 0 3.05n 1.2 5.95n 1.2 6.05n 0)

xff clk d q qn vdd vdd 0 ev_dff_qqn
cq q 0 5f
cqn qn 0 5f

.tran 1p 9n 0 1p
.meas tran clk_to_q_rise trig v(clk) val=0.6 rise=1 td=3.9n targ v(q) val=0.6 rise=1 td=3.9n
.meas tran clk_to_q_fall trig v(clk) val=0.6 rise=1 td=6.9n targ v(q) val=0.6 fall=1 td=6.9n

* Two cycles' charge, each with a D edge, a rising and a falling CLK edge and an output change
.meas tran two_cycles integ i(vdd) from=2.8n to=8.8n
.end
