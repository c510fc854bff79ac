* gamut-rail digital supply: clock generator and switch driver power at each mode and step

.include ../netlist/gamut_rail_core.spice

.param vdd=1.8 vin=0.8
.param mode_level=0 div1_level=0 div0_level=0
.include lib/drive.spice

* each block on its own pin
vclock clock_src 0 {vdd}
rclock clock_src vdd_clock 1
vdriver driver_src 0 {vdd}
rdriver driver_src vdd_driver 1
vbootstrap bootstrap 0 {vin}

* strobe and logic clock stopped, as after done
vsense sense_src 0 0
rsense sense_src sense_enable 100
rlogic sense_src logic_clock_enable 100

* Every plate and rail sits at vin, so that no switch carries current and the stage
* loads the driver with its gates alone.
vvin vin 0 {vin}
vt0 t0 0 {vin}
vt1 t1 0 {vin}
vt2 t2 0 {vin}
vt3 t3 0 {vin}
vb0 b0 0 {vin}
vb1 b1 0 {vin}
vb2 b2 0 {vin}
vb3 b3 0 {vin}
vvout1 vout1 0 {vin}
vvout2 vout2 0 {vin}

xclock clk_in div_sel1 div_sel0 enable logic_clock_enable sense_enable vdd_clock 0 ph3 ph2 ph1 ph0
+ clk_logic strobe run clock_generator
* The bootstraps follow their plates; one held node stands for all eight, so that their draw shows apart.
xdriver ph3 ph2 ph1 ph0 mode run vin bootstrap bootstrap bootstrap bootstrap
+ bootstrap bootstrap bootstrap bootstrap vdd_driver 0
+ g_tin_0 gb_tin_0 g_tin_1 gb_tin_1 g_tin_2 gb_tin_2 g_tin_3 gb_tin_3 g_ser_0 gb_ser_0 g_ser_1
+ gb_ser_1 g_ser_2 gb_ser_2 g_ser_3 gb_ser_3 g_bin_0 gb_bin_0 g_bin_1 gb_bin_1 g_bin_2 gb_bin_2
+ g_bin_3 gb_bin_3 g_tout1_0 gb_tout1_0 g_tout1_1 gb_tout1_1 g_tout1_2 gb_tout1_2 g_tout1_3
+ gb_tout1_3 g_tout2_0 gb_tout2_0 g_tout2_1 gb_tout2_1 g_tout2_2 gb_tout2_2 g_tout2_3 gb_tout2_3
+ g_bgnd_0 g_bgnd_1 g_bgnd_2 g_bgnd_3
+ switch_driver
xstage vin vout1 vout2 vdd_driver 0 t0 t1 t2 t3 b0 b1 b2 b3
+ g_tin_0 gb_tin_0 g_tin_1 gb_tin_1 g_tin_2 gb_tin_2 g_tin_3 gb_tin_3 g_ser_0 gb_ser_0 g_ser_1
+ gb_ser_1 g_ser_2 gb_ser_2 g_ser_3 gb_ser_3 g_bin_0 gb_bin_0 g_bin_1 gb_bin_1 g_bin_2 gb_bin_2
+ g_bin_3 gb_bin_3 g_tout1_0 gb_tout1_0 g_tout1_1 gb_tout1_1 g_tout1_2 gb_tout1_2 g_tout1_3
+ gb_tout1_3 g_tout2_0 gb_tout2_0 g_tout2_1 gb_tout2_1 g_tout2_2 gb_tout2_2 g_tout2_3 gb_tout2_3
+ g_bgnd_0 g_bgnd_1 g_bgnd_2 g_bgnd_3
+ power_stage
xloads t0 t1 t2 t3 b0 b1 b2 b3 ph3 ph2 ph1 ph0
+ g_tin_0 gb_tin_0 g_tin_1 gb_tin_1 g_tin_2 gb_tin_2 g_tin_3 gb_tin_3 g_ser_0 gb_ser_0 g_ser_1
+ gb_ser_1 g_ser_2 gb_ser_2 g_ser_3 gb_ser_3 g_bin_0 gb_bin_0 g_bin_1 gb_bin_1 g_bin_2 gb_bin_2
+ g_bin_3 gb_bin_3 g_tout1_0 gb_tout1_0 g_tout1_1 gb_tout1_1 g_tout1_2 gb_tout1_2 g_tout1_3
+ gb_tout1_3 g_tout2_0 gb_tout2_0 g_tout2_1 gb_tout2_1 g_tout2_2 gb_tout2_2 g_tout2_3 gb_tout2_3
+ g_bgnd_0 g_bgnd_1 g_bgnd_2 g_bgnd_3
+ 0 wire_loads
xclkl clk_logic 0 0 vdd_clock vdd_clock clk_logic_buf sky130_fd_sc_hd__buf_1

.option reltol=1e-4
.option klu
.save i(vclock) i(vdriver) i(vbootstrap)

* Enable and run are high from the start: the retiming flip-flops start set, the ring cleared and
* the counter in state 01, so the ring starts at the wrap at 21 ns, whatever div_sel is.
.param enable_start={vdd}
.ic v(xclock.xfen.s1)=0 v(xclock.xfw1.s1)=0 v(xclock.xfw2.s1)=0 v(xclock.xfw3.s1)=0
.ic v(xclock.xr0.s1)={vdd} v(xclock.xr1.s1)={vdd} v(xclock.xr2.s1)={vdd} v(xclock.xr3.s1)={vdd}
.ic v(xclock.xfa.s1)={vdd} v(xclock.xfb.s1)=0

* Each setting runs 0.8 us for the ring to start and the bootstrap caps to fill, then one
* switching period to measure: 0 Normal at 2 MHz, 1 High at 2 MHz, 2 Normal at 0.5 MHz.
.control
set noaskquit
let supply = @vclock[dc]
let high = @vclock[dc]
foreach k 0 1 2
  alter vmode dc = 0
  alter vdiv1 dc = 0
  alter vdiv0 dc = 0
  let period = 0.5u
  if $k = 1
    alter vmode dc = $&high
  end
  if $k = 2
    alter vdiv1 dc = $&high
    let period = 2u
  end
  let start = 0.8u
  let stop = start + period
  tran 1n $&stop 0 5n
  meas tran clock_current avg i(vclock) from=$&start to=$&stop > /dev/null
  meas tran driver_current avg i(vdriver) from=$&start to=$&stop > /dev/null
  meas tran bootstrap_current avg i(vbootstrap) from=$&start to=$&stop > /dev/null
  let clock_w = -clock_current * supply
  let driver_w = -driver_current * supply
  let bootstrap_w = -bootstrap_current * @vbootstrap[dc]
  echo "clock_w_$k = $&clock_w"
  echo "driver_w_$k = $&driver_w"
  echo "bootstrap_w_$k = $&bootstrap_w"
  destroy all
end
quit
.endc

.end
