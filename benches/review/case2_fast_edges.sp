* inverter delay ratio with 3 ns and 50 ps input edges at tt, 1.2 V, 25 C
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.temp 25
.param vdd=1.2
.option reltol=1e-4

* SLOW INVERTER
* Both devices are drawn at the least width of 0.15u, one fifth of the kit NMOS and
* about one seventh of the kit PMOS. Diffusions follow the kit's 0.34u per side.
.subckt slow_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u m=1
XP0 Y A VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u m=1
.ends

* STACKED INVERTER
* Two least-width devices in series on each side bring the fast-edge ratio near five.
.subckt stack_inv_1 Y A VDD VSS
XN0 Y A n1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u m=1
XN1 n1 A VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u m=1
XP0 Y A p1 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u m=1
XP1 p1 A VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u m=1
.ends

* SUPPLIES
vvdd vdd 0 {vdd}
vvss vss 0 0

* INPUTS, 100 NS PERIOD
v3n a3n 0 pulse(0 {vdd} 10n 3n 3n 47n 100n)
v50p a50p 0 pulse(0 {vdd} 10n 50p 50p 49.95n 100n)

* CELL DRIVES A COPY OF ITSELF THAT DRIVES 10 FF
xkit_copy_3n y_kit_copy_3n a3n vdd vss sg13g2_inv_1
xkit_copy_3n_load z_kit_copy_3n y_kit_copy_3n vdd vss sg13g2_inv_1
ckit_copy_3n z_kit_copy_3n 0 10f
xslow_copy_3n y_slow_copy_3n a3n vdd vss slow_inv_1
xslow_copy_3n_load z_slow_copy_3n y_slow_copy_3n vdd vss slow_inv_1
cslow_copy_3n z_slow_copy_3n 0 10f
xstack_copy_3n y_stack_copy_3n a3n vdd vss stack_inv_1
xstack_copy_3n_load z_stack_copy_3n y_stack_copy_3n vdd vss stack_inv_1
cstack_copy_3n z_stack_copy_3n 0 10f
xkit_copy_50p y_kit_copy_50p a50p vdd vss sg13g2_inv_1
xkit_copy_50p_load z_kit_copy_50p y_kit_copy_50p vdd vss sg13g2_inv_1
ckit_copy_50p z_kit_copy_50p 0 10f
xslow_copy_50p y_slow_copy_50p a50p vdd vss slow_inv_1
xslow_copy_50p_load z_slow_copy_50p y_slow_copy_50p vdd vss slow_inv_1
cslow_copy_50p z_slow_copy_50p 0 10f
xstack_copy_50p y_stack_copy_50p a50p vdd vss stack_inv_1
xstack_copy_50p_load z_stack_copy_50p y_stack_copy_50p vdd vss stack_inv_1
cstack_copy_50p z_stack_copy_50p 0 10f

* CELL DRIVES 10 FF
xkit_fixed_3n y_kit_fixed_3n a3n vdd vss sg13g2_inv_1
ckit_fixed_3n y_kit_fixed_3n 0 10f
xslow_fixed_3n y_slow_fixed_3n a3n vdd vss slow_inv_1
cslow_fixed_3n y_slow_fixed_3n 0 10f
xstack_fixed_3n y_stack_fixed_3n a3n vdd vss stack_inv_1
cstack_fixed_3n y_stack_fixed_3n 0 10f
xkit_fixed_50p y_kit_fixed_50p a50p vdd vss sg13g2_inv_1
ckit_fixed_50p y_kit_fixed_50p 0 10f
xslow_fixed_50p y_slow_fixed_50p a50p vdd vss slow_inv_1
cslow_fixed_50p y_slow_fixed_50p 0 10f
xstack_fixed_50p y_stack_fixed_50p a50p vdd vss stack_inv_1
cstack_fixed_50p y_stack_fixed_50p 0 10f

.control
set num_threads=1
tran 1p 110n 0 2p

* Rise is input 50 % to output 90 %, fall is input 50 % to output 10 %.
foreach edge 3n 50p
  foreach load copy fixed
    foreach cell kit slow stack
      let out = v(y_{$cell}_{$load}_{$edge})
      meas tran rise trig v(a{$edge}) val=0.6 fall=1 targ out val=1.08 rise=1
      meas tran fall trig v(a{$edge}) val=0.6 rise=1 targ out val=0.12 fall=1
      echo "RESULT edge=$edge load=$load cell=$cell rise=$&rise fall=$&fall"
    end
  end
end
quit
.endc
.end
