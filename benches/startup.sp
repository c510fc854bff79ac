* gamut-rail startup bench: whole circuit with its logic, from discharged outputs

.include ../netlist/gamut_rail.spice
.include lib/photovoltaic.spice
.include lib/conditions.spice

.param vin=0.8 vdd=1.8
.csparam vsupply={vdd}
* The run stops t_hold after done rises. t_end only bounds a run whose done never rises: past
* startup_time's 50 us at Vin 0.8 V, and longer for the High path at low Vin.
.param t_enable=10n t_end={vin < 0.7 ? 90u : 56u}
.csparam t_hold=6u
.csparam t_bound={t_end}
.csparam t_start={t_enable}
* lit for the draw of the expected pick: High below 0.7 V, else Normal, both at 0.5 MHz
.param draw_h={draw_high(vin, 0.5meg)} draw_n={draw_normal(vin, 0.5meg)}
.param idraw={vin < 0.7 ? draw_h : draw_n}

xpv vin 0 pv_stack vtarget={vin} idraw={idraw}
vtarget target 0 {vin}
xload1 vout1 0 rail_load i0={iout1}
xload2 vout2 0 rail_load i0={iout2}

vsupply supply_src 0 {vdd}
rsupply supply_src vdd 1

vclk clk_src 0 pulse(0 {vdd} 20n 2n 2n 60.5n 125n)
rclk clk_src clk_in 100
vref_src ref_src 0 0.6
rref ref_src vref 10k
venable enable_src 0 pwl(0 0 {t_enable} 0 {t_enable+2n} {vdd})
renable enable_src enable 100
vforce force_src 0 0
rforce_en force_src force_en 100
rforce_mode force_src force_mode 100
rforce_freq1 force_src force_freq1 100
rforce_freq0 force_src force_freq0 100

xtop vin vout1 vout2 vdd 0 clk_in enable vref force_en force_mode force_freq1 force_freq0
+ mode freq1 freq0 done gamut_rail

* pins seen by the sensor chip's logic
xmode mode 0 0 vdd vdd mode_out sky130_fd_sc_hd__buf_1
xfreq1 freq1 0 0 vdd vdd freq1_out sky130_fd_sc_hd__buf_1
xfreq0 freq0 0 0 vdd vdd freq0_out sky130_fd_sc_hd__buf_1
xdone done 0 0 vdd vdd done_out sky130_fd_sc_hd__buf_1

* Vin lit, everything else discharged
.ic v(vin)={vin} v(vout1)=0 v(vout2)=0
.ic v(xtop.xcore.t0)=0 v(xtop.xcore.t1)=0 v(xtop.xcore.t2)=0 v(xtop.xcore.t3)=0
.ic v(xtop.xcore.b0)=0 v(xtop.xcore.b1)=0 v(xtop.xcore.b2)=0 v(xtop.xcore.b3)=0

* The logic's count and the comparator's decisions hang on this accuracy. KLU ran the
* first 4 us in 181 s against 250 s without it.
* Device bypass left the ready time at tt unchanged to the nanosecond and moved ff_hot's by
* 0.13 us (doc/simulation.md).
.option reltol=1e-4 bypass=1
.option klu

* With any XSPICE instance in the deck, ngspice replaces trtol (7) by xtrtol, whose default
* of 1 doubled this run's timepoints against the same core without the logic. 7 puts the
* bench back on the truncation tolerance of every other bench; doc/simulation.md compares both.
.option xtrtol=7
.tran 5n {t_end} 0 20n
.save v(supply_src) v(enable_src) v(target) v(vin) v(vout1) v(vout2) v(done) v(mode) v(freq1) v(freq0) v(xtop.xcore.strobe)

.control
* After done rises, nothing moves the setting: the logic has held it for its whole run of
* decisions and stops the strobe. t_hold (three 0.5 MHz periods, about four output time
* constants) shows that Vout1 and done stay; the steady bench holds Vout1 at the pick for longer.
let half = 0.5*vsupply
stop when time > $&t_start when v(done) > $&half
run
let t_stopped = time[length(time) - 1]
if t_stopped < t_bound - 10n
  delete all
  let t_stop = t_stopped + t_hold
  stop when time > $&t_stop
  resume
end
let t_last = time[length(time) - 1]
let t_final = t_last - 10n
let t_avg = t_last - 4u
meas tran mode_final find v(mode) at=$&t_final
meas tran freq1_final find v(freq1) at=$&t_final
meas tran freq0_final find v(freq0) at=$&t_final
meas tran vin_end_v avg v(vin) from=$&t_avg to=$&t_last
meas tran vout1_end_v avg v(vout1) from=$&t_avg to=$&t_last
meas tran vout2_end_v avg v(vout2) from=$&t_avg to=$&t_last
meas tran t_enabled when v(enable_src)=$&half rise=1

* Ready once done is high and Vout1 has last crossed 0.95 V. If either falls back after
* that (50 ns on, past the crossing itself), it did not hold, and the figure becomes the whole run.
meas tran t_done when v(done)=$&half rise=1
meas tran t_vout1 when v(vout1)=0.95 rise=last
let both = vector(2)
let both[0] = t_done
let both[1] = t_vout1
let t_ready = vecmax(both)
let t_held = t_ready + 50n
meas tran vout1_after_min_v min v(vout1) from=$&t_held to=$&t_last
meas tran done_after_min_v min v(done) from=$&t_held to=$&t_last
let ready_us = 1e6*(t_ready - t_enabled)
if vout1_after_min_v < 0.95
  let ready_us = 1e6*(t_last - t_enabled)
  echo "* Vout1 fell below 0.95 V after done"
end
if done_after_min_v < half
  let ready_us = 1e6*(t_last - t_enabled)
  echo "* done fell after it rose"
end
print ready_us
let t_quiet = t_done + 1u
meas tran strobe_after_done_v max v(xtop.xcore.strobe) from=$&t_quiet to=$&t_last

meas tran vin_check avg v(vin) from=$&t_avg to=$&t_last
let vin_miss_mv = 1000*abs(vin_check - v(target)[0])
if vin_miss_mv > 25
  echo Error: Vin missed its target by more than 25 mV, so this run is void
end

* waveforms for the datasheet's start-up plot, left in the run folder
set wr_singlescale
set wr_vecnames
wrdata startup_waveform.txt v(enable_src) v(vin) v(vout1) v(vout2) v(done) v(mode) v(freq1) v(freq0)
quit
.endc

.end
