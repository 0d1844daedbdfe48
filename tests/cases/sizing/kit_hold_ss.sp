* sg13g2_dfrbp_1 at ss, D rising 1 ns ahead of the clock edge at 4 ns and falling HOLD after it, a plain transient
* beside the sizer's hold search
.lib cornerMOSlv.lib mos_ss
.include KIT_NETLIST
.temp 125
.option reltol=1e-4

vdd vdd 0 1.08

* CLK rises at 1 and 4 ns and falls at 2.5 and 5.5 ns (50 % points); every ramp is 100 ps, 60 ps from 20 to 80 %
vclk clk 0 pwl(0 0 0.95n 0 1.05n 1.08 2.45n 1.08 2.55n 0 3.95n 0 4.05n 1.08 5.45n 1.08 5.55n 0)

* D low from the start, so the edge at 1 ns stores 0; the edge at 4 ns must store 1
.param fall = {4n + HOLD}
vd d 0 pwl(0 0 2.95n 0 3.05n 1.08 {fall - 0.05n} 1.08 {fall + 0.05n} 0)

xff q qn clk d vdd vdd 0 sg13g2_dfrbp_1
cq q 0 5f
cqn qn 0 5f

.tran 1p 6.9n 0 1p
.meas tran clk_to_q trig v(clk) val=0.54 rise=1 td=3.9n targ v(q) val=0.54 rise=1 td=3.9n
.meas tran clk_to_qn trig v(clk) val=0.54 rise=1 td=3.9n targ v(qn) val=0.54 fall=1 td=3.9n
.meas tran q_end find v(q) at=6.85n
.end
