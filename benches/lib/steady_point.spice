* gamut-rail steady point: one forced setting, strobed until t_stop, then the strobe stopped
* Needs: vin vdd mode_level div1_level div0_level fsw vout1_start vout2_start idraw t_stop

xpv pv_out 0 pv_stack vtarget={vin} idraw={idraw}
vpv pv_out vin 0
xload1 load1 0 rail_load i0={iout1}
vload1 vout1 load1 0
xload2 load2 0 rail_load i0={iout2}
vload2 vout2 load2 0

* digital supply through 1 Ohm
vmain main_src 0 {vdd}
rmain main_src vdd 1

* the logic drops both enables once it has its decisions
vsense sense_src 0 pwl(0 {vdd} {t_stop} {vdd} {t_stop+2n} 0)
rsense sense_src sense_enable 100
rlogic sense_src logic_clock_enable 100

xcore vin vout1 vout2 vdd vdd vdd 0 clk_in enable vref mode div_sel1 div_sel0
+ sense_enable logic_clock_enable above clk_logic gamut_rail_core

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
.ic v(vin)={vin} v(vout1)={vout1_start} v(vout2)={vout2_start}
.ic v(xcore.t0)={vin} v(xcore.b0)={vin*(1 - mode_level)/2} v(xcore.t1)={vout2_start} v(xcore.b1)=0
.ic v(xcore.t2)={vin*(1 + mode_level)/2} v(xcore.b2)=0 v(xcore.t3)={vout1_start} v(xcore.b3)={vin}

* Decisions and counts hang on this accuracy (the ff_hot miscount and the comparator's
* trip both moved at the default reltol). KLU is faster here with the same figures.
* Device bypass moved efficiency by at most 0.1 points and Vout1 by at most 2.6 mV (doc/simulation.md).
.option reltol=1e-4 bypass=1
.option klu

.save v(vin) v(vout1) v(vout2) v(above) v(xcore.strobe) i(vpv) i(vload1) i(vload2) i(vmain)
