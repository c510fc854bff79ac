* gamut-rail function bench: core in Normal at 2 MHz, Vin 0.8 V, precharged

.include ../netlist/gamut_rail_core.spice
.include lib/photovoltaic.spice
.include lib/conditions.spice

.param vin=0.8 vdd=1.8
.param fsw=2meg mode_level=0 div1_level=0 div0_level=0
.param idraw={draw_normal(vin, fsw)}

xpv vin 0 pv_stack vtarget={vin} idraw={idraw}
vtarget target 0 {vin}
* switching period, read by the control block
vperiod period 0 {1/fsw}
xload1 vout1 0 rail_load i0={iout1}
xload2 vout2 0 rail_load i0={iout2}

* digital supply, three pins so that each part's power shows
vmain main_src 0 {vdd}
rmain main_src vdd 1
vclock clock_src 0 {vdd}
rclock clock_src vdd_clock 1
vdriver driver_src 0 {vdd}
rdriver driver_src vdd_driver 1

.include lib/drive.spice

* the strobe and the logic clock run throughout
vsense sense_src 0 {vdd}
rsense sense_src sense_enable 100
vlogic logic_src 0 {vdd}
rlogic logic_src logic_clock_enable 100

xcore vin vout1 vout2 vdd vdd_clock vdd_driver 0 clk_in enable vref mode div_sel1 div_sel0
+ sense_enable logic_clock_enable above clk_logic gamut_rail_core

* the logic's input cells load above and clk_logic
xabove above 0 0 vdd vdd above_buf sky130_fd_sc_hd__buf_1
xclkl clk_logic 0 0 vdd vdd clk_logic_buf sky130_fd_sc_hd__buf_1

* Enable and run are high from the start, so the driver's enable-low sequence, which would empty
* the precharged capacitors and tie Vout1 to vin, never runs. The retiming flip-flops start set, the
* ring cleared and the counter in state 01, so the first tick, at the wrap at 21 ns, raises ph0.
* A cleared ring keeps every phase low until then, and its next state is the reset state's.
.param enable_start={vdd}
.ic v(xcore.xclock.xfen.s1)=0 v(xcore.xclock.xfw1.s1)=0 v(xcore.xclock.xfw2.s1)=0 v(xcore.xclock.xfw3.s1)=0
.ic v(xcore.xclock.xr0.s1)={vdd} v(xcore.xclock.xr1.s1)={vdd} v(xcore.xclock.xr2.s1)={vdd} v(xcore.xclock.xr3.s1)={vdd}
.ic v(xcore.xclock.xfa.s1)={vdd} v(xcore.xclock.xfb.s1)=0
.ic v(xcore.xdriver.xempty_early.late)=0 v(xcore.xdriver.empty_early)=0
.ic v(xcore.xdriver.xempty.late)=0 v(xcore.xdriver.empty)=0
.ic v(xcore.xdriver.xprecharge.late)=0 v(xcore.xdriver.precharge)=0

* precharge for phase 0
.ic v(vin)={vin} v(vout1)={1.5*vin-0.06} v(vout2)={0.5*vin-0.03}
.ic v(xcore.t0)={vin} v(xcore.b0)={vin/2} v(xcore.t1)={0.5*vin-0.03} v(xcore.b1)=0
.ic v(xcore.t2)={vin/2} v(xcore.b2)=0 v(xcore.t3)={1.5*vin-0.06} v(xcore.b3)={vin}

* Device bypass (ngspice reuses a device whose terminals moved less than the tolerances) took the
* run at tt from 339 to 276 CPU-seconds with the same margin (doc/simulation.md).
.option reltol=1e-4 bypass=1
.option klu
.tran 2n 12u 0 20n
.save v(main_src) v(period) v(target) v(vin) v(vout1) v(vout2) v(xcore.ph0) v(clk_logic) i(vmain) i(vclock) i(vdriver)

.meas tran vin_avg_v avg v(vin) from=8u to=12u
.meas tran vout1_avg_v avg v(vout1) from=8u to=12u
.meas tran vout2_avg_v avg v(vout2) from=8u to=12u
.meas tran vout1_pp_v pp v(vout1) from=8u to=12u
.meas tran vout1_ripple_mv param='1000*vout1_pp_v'
.meas tran imain avg i(vmain) from=8u to=12u
.meas tran iclock avg i(vclock) from=8u to=12u
.meas tran idriver avg i(vdriver) from=8u to=12u
.meas tran pclock_uw param='-1e6*vdd*iclock'
.meas tran pdriver_uw param='-1e6*vdd*idriver'
.meas tran pdig_uw param='-1e6*vdd*(imain + iclock + idriver)'
.meas tran window_margin_mv param='1000*min(min(vout1_avg_v - 0.95, 1.60 - vout1_avg_v), min(vout2_avg_v - 0.25, 0.80 - vout2_avg_v))'

.control
run
meas tran vin_check avg v(vin) from=8u to=12u
let vin_miss_mv = 1000*abs(vin_check - v(target)[0])
if vin_miss_mv > 25
  echo Error: Vin missed its target by more than 25 mV, so this run is void
end

* worst period error of ph0 and of the logic clock over the window, which a miscounting divider shows
let half = v(main_src)[0]/2
let worst = 0
let expected = v(period)[0]
meas tran last when v(xcore.ph0)=$&half rise=1 td=8u
let n = 2
dowhile n <= 4
  meas tran edge when v(xcore.ph0)=$&half rise=$&n td=8u
  let error = abs(edge - last - expected)
  if error > worst
    let worst = error
  end
  let last = edge
  let n = n + 1
end
let expected = 500n
meas tran last when v(clk_logic)=$&half rise=1 td=8u
let n = 2
dowhile n <= 8
  meas tran edge when v(clk_logic)=$&half rise=$&n td=8u
  let error = abs(edge - last - expected)
  if error > worst
    let worst = error
  end
  let last = edge
  let n = n + 1
end
let period_error_ns = 1e9*worst
echo "period_error_ns = $&period_error_ns"
quit
.endc

.end
