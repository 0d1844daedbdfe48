* sg13g2_dfrbp_1 CLK-to-Q against D setup time at tt, 1.2 V, 25 C
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.temp 25
.param vdd=1.2
.param ramp={50p/0.6}
.param setup=1n
.option reltol=1e-4

* SUPPLIES
vvdd vdd 0 {vdd}
vvss vss 0 0
vreset reset_b 0 {vdd}

* CLOCK, 50 % POINTS AT 1, 2, 3 AND 4 NS
* The edge at 1 ns loads Q = 0, the edge at 3 ns is the one under test.
vclk clk 0 pwl(0 0 {1n-ramp/2} 0 {1n+ramp/2} {vdd} {2n-ramp/2} {vdd} {2n+ramp/2} 0
+ {3n-ramp/2} 0 {3n+ramp/2} {vdd} {4n-ramp/2} {vdd} {4n+ramp/2} 0)

* DATA, RISING SETUP BEFORE THE EDGE AT 3 NS
vd d 0 pwl(0 0 {3n-setup-ramp/2} 0 {3n-setup+ramp/2} {vdd})

* FLIP-FLOP
xff q qn clk d reset_b vdd vss sg13g2_dfrbp_1
cq q 0 5f

.control
set num_threads=1

* One run per setup value. Q must be high at 5 ns, one clock period after the edge
* under test, and CLK-to-Q is taken from the last rising crossing of Q at 50 %.
* Bounds are held with set, not let, because every tran opens a new plot.

* GENEROUS SETUP
alterparam setup = 1n
reset
tran 0.5p 5n 0 1p
meas tran tq when v(q)=0.6 rise=last
let clkq = tq - 3n
set generous = "$&clkq"
let limit = 1.1 * clkq
set limit = "$&limit"
echo "RESULT point=generous setup=1e-09 clkq=$generous"

* LEAST SETUP THAT CAPTURES
set fail = -0.5e-9
set pass = 1e-9
repeat 12
  let mid = ($fail + $pass) / 2
  set mid = "$&mid"
  alterparam setup = $mid
  reset
  tran 0.5p 5n 0 1p
  meas tran qend find v(q) at=5n
  if qend > 0.6
    set pass = $mid
    meas tran tq when v(q)=0.6 rise=last
    let clkq = tq - 3n
    echo "RESULT point=pass setup=$mid clkq=$&clkq"
  else
    set fail = $mid
    echo "STEP fail setup=$mid"
  end
end
alterparam setup = $pass
reset
tran 0.5p 5n 0 1p
meas tran tq when v(q)=0.6 rise=last
let clkq = tq - 3n
echo "RESULT point=least setup=$pass fail=$fail clkq=$&clkq"

* SETUP AT 10 % PUSH-OUT
set slow = $pass
set fast = 1e-9
repeat 12
  let mid = ($slow + $fast) / 2
  set mid = "$&mid"
  alterparam setup = $mid
  reset
  tran 0.5p 5n 0 1p
  meas tran tq when v(q)=0.6 rise=last
  let clkq = tq - 3n
  if clkq > $limit
    set slow = $mid
  else
    set fast = $mid
  end
  echo "STEP pushout setup=$mid clkq=$&clkq"
end
alterparam setup = $fast
reset
tran 0.5p 5n 0 1p
meas tran tq when v(q)=0.6 rise=last
let clkq = tq - 3n
echo "RESULT point=pushout setup=$fast clkq=$&clkq limit=$limit"
quit
.endc
.end
