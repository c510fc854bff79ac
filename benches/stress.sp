* gamut-rail oxide stress bench: the first microseconds after enable

.include ../netlist/gamut_rail_core.spice
.include lib/photovoltaic.spice
.include lib/conditions.spice

* restart 0: start-up from discharged plates and outputs at Vin 1.0 V.
* restart 1: the plates and rails as a High pick at Vin 0.65 V leaves them, enable low.
* Enable is held low for t_low, the shortest time the datasheet allows, and then rises. The logic is
* in reset while enable is low, so its outputs show Normal at 2 MHz, and they stay there for the
* first decisions after enable. The corner's vin is not used here: each case sets its own light.
.param vdd=1.8 restart=0
.param vlight={restart ? 0.65 : 1.0}
* lit for the draw of the case's own setting
.param draw_h={draw_high(vlight, 0.5meg)} draw_n={draw_normal(vlight, 2meg)}
.param idraw={restart ? draw_h : draw_n}
.param t_low=1u
.param t_stop={t_low + 2u}
.csparam t_rise={t_low}
.csparam t_stop={t_stop}
.param vout1_start={restart ? 2*vlight - 0.06 : 0} vout2_start={restart ? vlight - 0.03 : 0}

xpv vin 0 pv_stack vtarget={vlight} idraw={idraw}
xload1 vout1 0 rail_load i0={iout1}
xload2 vout2 0 rail_load i0={iout2}

vsupply supply_src 0 {vdd}
rsupply supply_src vdd 1

vclk clk_src 0 pulse(0 {vdd} 20n 2n 2n 60.5n 125n)
rclk clk_src clk_in 100
vref_src ref_src 0 0.6
rref ref_src vref 10k

venable enable_src 0 pwl(0 0 {t_low} 0 {t_low+2n} {vdd})
renable enable_src enable 100
rmode 0 mode 100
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

* phase 0 of a High pick, or everything discharged
.ic v(vin)={vlight} v(vout1)={vout1_start} v(vout2)={vout2_start}
.ic v(xcore.t0)={restart*vlight} v(xcore.b0)=0 v(xcore.t1)={vout2_start} v(xcore.b1)=0
.ic v(xcore.t2)={restart*vlight} v(xcore.b2)=0 v(xcore.t3)={vout1_start} v(xcore.b3)={restart*vlight}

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
.save v(xcore.xdriver.tin_late0) v(xcore.xdriver.tin_late1) v(xcore.xdriver.tin_late2) v(xcore.xdriver.tin_late3)
.save v(xcore.xdriver.pe0) v(xcore.xdriver.pe1) v(xcore.xdriver.pe2) v(xcore.xdriver.pe3)
.save v(xcore.xdriver.xg_tin_0.boost) v(xcore.xdriver.xg_tin_0.base) v(xcore.xdriver.xg_tin_0.hold)
.save v(xcore.xdriver.xg_tin_0.mid) v(xcore.xdriver.xg_tin_0.off)
.save v(xcore.xdriver.xg_tin_1.boost) v(xcore.xdriver.xg_tin_1.base) v(xcore.xdriver.xg_tin_1.hold)
.save v(xcore.xdriver.xg_tin_1.mid) v(xcore.xdriver.xg_tin_1.off)
.save v(xcore.xdriver.xg_tin_2.boost) v(xcore.xdriver.xg_tin_2.base) v(xcore.xdriver.xg_tin_2.hold)
.save v(xcore.xdriver.xg_tin_2.mid) v(xcore.xdriver.xg_tin_2.off)
.save v(xcore.xdriver.xg_tin_3.boost) v(xcore.xdriver.xg_tin_3.base) v(xcore.xdriver.xg_tin_3.hold)
.save v(xcore.xdriver.xg_tin_3.mid) v(xcore.xdriver.xg_tin_3.off)
.save v(xcore.xdriver.xg_bin_0.boost) v(xcore.xdriver.xg_bin_0.base) v(xcore.xdriver.xg_bin_0.hold)
.save v(xcore.xdriver.xg_bin_0.mid) v(xcore.xdriver.xg_bin_0.off)
.save v(xcore.xdriver.xg_bin_1.boost) v(xcore.xdriver.xg_bin_1.base) v(xcore.xdriver.xg_bin_1.hold)
.save v(xcore.xdriver.xg_bin_1.mid) v(xcore.xdriver.xg_bin_1.off)
.save v(xcore.xdriver.xg_bin_2.boost) v(xcore.xdriver.xg_bin_2.base) v(xcore.xdriver.xg_bin_2.hold)
.save v(xcore.xdriver.xg_bin_2.mid) v(xcore.xdriver.xg_bin_2.off)
.save v(xcore.xdriver.xg_bin_3.boost) v(xcore.xdriver.xg_bin_3.base) v(xcore.xdriver.xg_bin_3.hold)
.save v(xcore.xdriver.xg_bin_3.mid) v(xcore.xdriver.xg_bin_3.off)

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

* bootstrap devices: tin_i runs from tin_late_i on t_i, bin_i from pe_(i+1) on b_i
set turn_on = ( tin_late0 tin_late1 tin_late2 tin_late3 pe1 pe2 pe3 pe0 )
set plates = ( t0 t1 t2 t3 b0 b1 b2 b3 )
set switches = ( tin_0 tin_1 tin_2 tin_3 bin_0 bin_1 bin_2 bin_3 )
let k = 1
while k <= 8
  set on = xcore.xdriver.$turn_on[$&k]
  set plate = xcore.$plates[$&k]
  set gate = xcore.g_$switches[$&k]
  set inside = xcore.xdriver.xg_$switches[$&k]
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
