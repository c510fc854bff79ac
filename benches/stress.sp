* gamut-rail oxide stress bench: enable, start-up and the High top

.include ../netlist/gamut_rail_core.spice
.include lib/photovoltaic.spice
.include lib/conditions.spice

* stress_case 0: start-up at Vin 1.0 V, enable rising with the plates and outputs discharged.
* stress_case 1: re-enable after a High pick at Vin 0.65 V, with the plates and rails as it leaves
* them and enable low for t_low.
* stress_case 2: High forced at Vin 0.8 V and 2 MHz, the datasheet's top for High, from precharged
* plates, as a converter that has been running. No calibration pick reaches it.
* The logic is in reset while enable is low, so its outputs show Normal at 2 MHz, and they stay
* there for the first decisions after enable. The corner's vin is not used: each case sets its own
* light.
.param vdd=1.8 stress_case=0
.param restart={stress_case == 1} forced={stress_case == 2}
.param vlight={forced ? 0.8 : (restart ? 0.65 : 1.0)}
.param mode_level={forced}
* lit for the draw of the case's own setting
.param draw_h={draw_high(vlight, 0.5meg)} draw_h2={draw_high(vlight, 2meg)} draw_n={draw_normal(vlight, 2meg)}
.param idraw={forced ? draw_h2 : (restart ? draw_h : draw_n)}
* enable low before its rise in the restart case; the start-up sequence then runs for about 2 us
.param t_low={restart ? 0.2u : 1n}
.param t_stop={t_low + (forced ? 2u : 4u)}
.csparam t_rise={t_low}
.csparam t_stop={t_stop}
.param vout1_start={restart ? 2*vlight - 0.06 : (forced ? 2*vlight - 0.06 : 0)}
.param vout2_start={restart ? vlight - 0.03 : (forced ? vlight - 0.03 : 0)}

xpv vin 0 pv_stack vtarget={vlight} idraw={idraw}
xload1 vout1 0 rail_load i0={iout1}
xload2 vout2 0 rail_load i0={iout2}

vsupply supply_src 0 {vdd}
rsupply supply_src vdd 1

vclk clk_src 0 pulse(0 {vdd} 20n 2n 2n 60.5n 125n)
rclk clk_src clk_in 100
vref_src ref_src 0 0.6
rref ref_src vref 10k

venable enable_src 0 pwl(0 {forced*vdd} {t_low} {forced*vdd} {t_low+2n} {vdd})
renable enable_src enable 100
vmode mode_src 0 {mode_level*vdd}
rmode mode_src mode 100
rdiv1 0 div_sel1 100
rdiv0 0 div_sel0 100
vsense sense_src 0 {vdd}
rsense sense_src sense_enable 100
rlogic sense_src logic_clock_enable 100

xcore vin vout1 vout2 vdd vdd vdd 0 clk_in enable vref mode div_sel1 div_sel0
+ sense_enable logic_clock_enable above clk_logic gamut_rail_core

xabove above 0 0 vdd vdd above_buf sky130_fd_sc_hd__buf_1
xclkl clk_logic 0 0 vdd vdd clk_logic_buf sky130_fd_sc_hd__buf_1

* ground as a saved vector for the stress pairs
vground ground 0 0

* phase 0 of a High pick or of the forced High case, or everything discharged
.ic v(vin)={vlight} v(vout1)={vout1_start} v(vout2)={vout2_start}
.ic v(xcore.t0)={(restart + forced)*vlight} v(xcore.b0)=0 v(xcore.t1)={vout2_start} v(xcore.b1)=0
.ic v(xcore.t2)={(restart + forced)*vlight} v(xcore.b2)=0 v(xcore.t3)={vout1_start} v(xcore.b3)={(restart + forced)*vlight}

* The forced case starts as a converter that has been running: enable high from the operating
* point, the clock generator's start wait already passed and the driver's start-up sequence held
* at its start. The other cases start from the reset state of enable low, and their start-up
* sequence, held at its start in the operating point too, begins a few nanoseconds into the run.
.ic v(xcore.xclock.xfen.s1)={forced ? 0 : vdd} v(xcore.xclock.xfw1.s1)={forced ? 0 : vdd}
.ic v(xcore.xclock.xfw2.s1)={forced ? 0 : vdd} v(xcore.xclock.xfw3.s1)={forced ? 0 : vdd}
.ic v(xcore.xclock.xr0.s1)={vdd} v(xcore.xclock.xr1.s1)={vdd} v(xcore.xclock.xr2.s1)={vdd} v(xcore.xclock.xr3.s1)={forced ? vdd : 0}
.ic v(xcore.xclock.xfa.s1)={vdd} v(xcore.xclock.xfb.s1)=0
.ic v(xcore.xdriver.xempty_early.late)=0 v(xcore.xdriver.empty_early)=0
.ic v(xcore.xdriver.xempty.late)=0 v(xcore.xdriver.empty)=0
.ic v(xcore.xdriver.xprecharge.late)=0 v(xcore.xdriver.precharge)=0

* The ring's count needs this accuracy (see the function bench). TMAX of 2 ns resolves the
* switch edges: the gates move within about 1 ns and the plates follow.
.option reltol=1e-4
.option klu
.tran 1n {t_stop} 0 2n

.save v(ground) v(vdd) v(vin) v(vout1) v(vout2) v(enable)
.save v(xcore.t0) v(xcore.t1) v(xcore.t2) v(xcore.t3) v(xcore.b0) v(xcore.b1) v(xcore.b2) v(xcore.b3)
.save v(xcore.g_tin_0) v(xcore.gb_tin_0) v(xcore.g_tin_1) v(xcore.gb_tin_1)
.save v(xcore.g_tin_2) v(xcore.gb_tin_2) v(xcore.g_tin_3) v(xcore.gb_tin_3)
.save v(xcore.g_ser_0) v(xcore.gb_ser_0) v(xcore.g_ser_1) v(xcore.gb_ser_1)
.save v(xcore.g_ser_2) v(xcore.gb_ser_2) v(xcore.g_ser_3) v(xcore.gb_ser_3)
.save v(xcore.g_bin_0) v(xcore.gb_bin_0) v(xcore.g_bin_1) v(xcore.gb_bin_1)
.save v(xcore.g_bin_2) v(xcore.gb_bin_2) v(xcore.g_bin_3) v(xcore.gb_bin_3)
.save v(xcore.g_tout1_0) v(xcore.gb_tout1_0) v(xcore.g_tout1_1) v(xcore.gb_tout1_1)
.save v(xcore.g_tout1_2) v(xcore.gb_tout1_2) v(xcore.g_tout1_3) v(xcore.gb_tout1_3)
.save v(xcore.g_tout2_0) v(xcore.gb_tout2_0) v(xcore.g_tout2_1) v(xcore.gb_tout2_1)
.save v(xcore.g_tout2_2) v(xcore.gb_tout2_2) v(xcore.g_tout2_3) v(xcore.gb_tout2_3)
.save v(xcore.g_bgnd_0) v(xcore.g_bgnd_1) v(xcore.g_bgnd_2) v(xcore.g_bgnd_3)

.save v(xcore.xdriver.xlane0.tin_late) v(xcore.xdriver.xlane1.tin_late) v(xcore.xdriver.xlane2.tin_late) v(xcore.xdriver.xlane3.tin_late)
.save v(xcore.xdriver.vgate) v(xcore.xdriver.pe0) v(xcore.xdriver.pe1) v(xcore.xdriver.pe2) v(xcore.xdriver.pe3)
.save v(xcore.xdriver.peb0) v(xcore.xdriver.peb1) v(xcore.xdriver.peb2) v(xcore.xdriver.peb3)
.save v(xcore.xdriver.xlane0.xg_tin.boost) v(xcore.xdriver.xlane0.xg_tin.off) v(xcore.xdriver.xlane0.xg_tin.base) v(xcore.xdriver.xlane0.xg_tin.hold) v(xcore.xdriver.xlane0.xg_tin.mid)
.save v(xcore.xdriver.xlane0.xg_bin.boost) v(xcore.xdriver.xlane0.xg_bin.off) v(xcore.xdriver.xlane0.xg_bin.base) v(xcore.xdriver.xlane0.xg_bin.hold) v(xcore.xdriver.xlane0.xg_bin.mid)
.save v(xcore.xdriver.xlane1.xg_tin.boost) v(xcore.xdriver.xlane1.xg_tin.off) v(xcore.xdriver.xlane1.xg_tin.base) v(xcore.xdriver.xlane1.xg_tin.hold) v(xcore.xdriver.xlane1.xg_tin.mid)
.save v(xcore.xdriver.xlane1.xg_bin.boost) v(xcore.xdriver.xlane1.xg_bin.off) v(xcore.xdriver.xlane1.xg_bin.base) v(xcore.xdriver.xlane1.xg_bin.hold) v(xcore.xdriver.xlane1.xg_bin.mid)
.save v(xcore.xdriver.xlane2.xg_tin.boost) v(xcore.xdriver.xlane2.xg_tin.off) v(xcore.xdriver.xlane2.xg_tin.base) v(xcore.xdriver.xlane2.xg_tin.hold) v(xcore.xdriver.xlane2.xg_tin.mid)
.save v(xcore.xdriver.xlane2.xg_bin.boost) v(xcore.xdriver.xlane2.xg_bin.off) v(xcore.xdriver.xlane2.xg_bin.base) v(xcore.xdriver.xlane2.xg_bin.hold) v(xcore.xdriver.xlane2.xg_bin.mid)
.save v(xcore.xdriver.xlane3.xg_tin.boost) v(xcore.xdriver.xlane3.xg_tin.off) v(xcore.xdriver.xlane3.xg_tin.base) v(xcore.xdriver.xlane3.xg_tin.hold) v(xcore.xdriver.xlane3.xg_tin.mid)
.save v(xcore.xdriver.xlane3.xg_bin.boost) v(xcore.xdriver.xlane3.xg_bin.off) v(xcore.xdriver.xlane3.xg_bin.base) v(xcore.xdriver.xlane3.xg_bin.hold) v(xcore.xdriver.xlane3.xg_bin.mid)

.control
run

* gate against each channel terminal, as node pairs
set gate_nodes = ( )
set terminal_nodes = ( )
set cells = ( )

* stage switches; ser_i links b_i to t_(i+2)
set partners = ( 2 3 0 1 )
let k = 1
foreach i 0 1 2 3
  set j = $partners[$&k]
  foreach gate g gb
    set gate_nodes = ( $gate_nodes xcore.{$gate}_tin_$i xcore.{$gate}_tin_$i xcore.{$gate}_ser_$i xcore.{$gate}_ser_$i )
    set terminal_nodes = ( $terminal_nodes xcore.t$i vin xcore.b$i xcore.t$j )
    set cells = ( $cells tin_$i tin_$i ser_$i ser_$i )
    set gate_nodes = ( $gate_nodes xcore.{$gate}_bin_$i xcore.{$gate}_bin_$i xcore.{$gate}_tout1_$i xcore.{$gate}_tout1_$i )
    set terminal_nodes = ( $terminal_nodes xcore.b$i vin xcore.t$i vout1 )
    set cells = ( $cells bin_$i bin_$i tout1_$i tout1_$i )
    set gate_nodes = ( $gate_nodes xcore.{$gate}_tout2_$i xcore.{$gate}_tout2_$i )
    set terminal_nodes = ( $terminal_nodes xcore.t$i vout2 )
    set cells = ( $cells tout2_$i tout2_$i )
  end
  set gate_nodes = ( $gate_nodes xcore.g_bgnd_$i xcore.g_bgnd_$i )
  set terminal_nodes = ( $terminal_nodes xcore.b$i ground )
  set cells = ( $cells bgnd_$i bgnd_$i )
  let k = k + 1
end

* bootstrap devices: tin_i runs from tin_late on t_i, bin_i from pe_(i+1) on b_i
set turn_on = ( xlane0.tin_late xlane1.tin_late xlane2.tin_late xlane3.tin_late pe1 pe2 pe3 pe0 )
set plates = ( t0 t1 t2 t3 b0 b1 b2 b3 )
set switches = ( tin_0 tin_1 tin_2 tin_3 bin_0 bin_1 bin_2 bin_3 )
set cells_in = ( xlane0.xg_tin xlane1.xg_tin xlane2.xg_tin xlane3.xg_tin xlane0.xg_bin xlane1.xg_bin xlane2.xg_bin xlane3.xg_bin )
let k = 1
while k <= 8
  set on = xcore.xdriver.$turn_on[$&k]
  set plate = xcore.$plates[$&k]
  set gate = xcore.g_$switches[$&k]
  set inside = xcore.xdriver.$cells_in[$&k]
  set gate_nodes = ( $gate_nodes $on $on $on $gate $gate {$inside}.hold {$inside}.hold )
  set terminal_nodes = ( $terminal_nodes {$inside}.off vdd ground vdd {$inside}.boost $gate {$inside}.boost )
  set gate_nodes = ( $gate_nodes $on $gate $gate $on $on {$inside}.off {$inside}.off )
  set terminal_nodes = ( $terminal_nodes {$inside}.hold {$inside}.base $plate {$inside}.base $plate {$inside}.base ground )
  set gate_nodes = ( $gate_nodes vdd vdd {$inside}.off )
  set terminal_nodes = ( $terminal_nodes $gate {$inside}.mid {$inside}.mid )
  set where = boot_$switches[$&k]
  set cells = ( $cells $where $where $where $where $where $where $where $where $where $where $where $where $where $where $where $where $where )
  let k = k + 1
end

* worst over the whole run
let worst = 0
set worst_cell = none
set worst_pair = none
let n = 1
while n <= $#gate_nodes
  set gate = $gate_nodes[$&n]
  set terminal = $terminal_nodes[$&n]
  let across = abs(v($gate) - v($terminal))
  let peak = vecmax(across)
  if peak > 1.9
    echo "* pair $cells[$&n] $gate to $terminal $&peak"
  end
  if peak > worst
    let worst = peak
    let at = time[vecmax((across eq peak)*vector(length(across)))] - t_rise
    set worst_cell = $cells[$&n]
    set worst_pair = "$gate to $terminal"
  end
  let n = n + 1
end
let pairs = $#gate_nodes
echo "oxide_worst_v = $&worst"
let at_us = 1e6*at
echo "* worst device $worst_cell, $worst_pair, $&at_us us after enable rose, of $&pairs gate-terminal pairs"

* lowest bottom plate and highest top plate
let bottom = vecmin(v(xcore.b0))
let top = vecmax(v(xcore.t0))
foreach i 1 2 3
  let plate = vecmin(v(xcore.b$i))
  let bottom = (bottom + plate - abs(bottom - plate))/2
  let plate = vecmax(v(xcore.t$i))
  let top = (top + plate + abs(top - plate))/2
end
echo "bottom_plate_min_v = $&bottom"
echo "top_plate_max_v = $&top"
let t_end = t_stop - 10n
meas tran vout1_end_v find v(vout1) at=$&t_end

* plates and rails for the datasheet, left in the run folder
set wr_singlescale
set wr_vecnames
wrdata stress_waveform.txt v(enable) v(vin) v(vout1) v(vout2) v(xcore.t0) v(xcore.t1) v(xcore.t2) v(xcore.t3) v(xcore.b0) v(xcore.b1) v(xcore.b2) v(xcore.b3)
quit
.endc

.end
