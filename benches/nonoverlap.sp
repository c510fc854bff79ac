* gamut-rail non-overlap bench: clock generator, switch driver and power stage, gap at every plate

* A switch counts as on while either of its devices has its gate beyond the nearer of its own
* two terminals by vtn (NMOS) or vtp (PMOS), from the live node voltages. These are about the
* kit's thresholds at ff_hot without body effect, so the gap reads short at the other corners.
* We don't use vdd/2 because the bootstrapped tin and bin gates swing to about vin + vdd.

.include ../netlist/gamut_rail_core.spice
.include lib/photovoltaic.spice
.include lib/conditions.spice

.param vin=0.8 vdd=1.8
.param mode_level=0 div1_level=0 div0_level=0
.param vout1_start={(1.5 + 0.5*mode_level)*vin - 0.06} vout2_start={(0.5 + 0.5*mode_level)*vin - 0.03}
.csparam vsupply={vdd}
.csparam vtn=0.35
.csparam vtp=0.45
.csparam window_start=75n
.csparam window_end=555n
.csparam boundaries=4

* Vin from a bench source, outputs on the core's rail capacitors and loads
vvin vin_src 0 {vin}
rvin vin_src vin 100
xcin vin 0 core_rail_cap
xcout1 vout1 0 core_rail_cap
xcout2 vout2 0 core_rail_cap
xload1 vout1 0 rail_load i0={iout1}
xload2 vout2 0 rail_load i0={iout2}

* digital supply, one pin for each block as in the core
vclock clock_src 0 {vdd}
rclock clock_src vdd_clock 1
vdriver driver_src 0 {vdd}
rdriver driver_src vdd_driver 1

.include lib/drive.spice

vsense sense_src 0 {vdd}
rsense sense_src sense_enable 100
vlogic logic_src 0 {vdd}
rlogic logic_src logic_clock_enable 100

* the three blocks and their wire loads, connected as in gamut_rail_core
xclock clk_in div_sel1 div_sel0 enable logic_clock_enable sense_enable vdd_clock 0 ph3 ph2 ph1 ph0
+ clk_logic strobe run clock_generator

xdriver
+ ph3 ph2 ph1 ph0 mode run vin t0 t1 t2 t3 b0 b1 b2 b3 vdd_driver 0 g_tin_0 gb_tin_0 g_tin_1 gb_tin_1 g_tin_2 gb_tin_2
+ g_tin_3 gb_tin_3 g_ser_0 gb_ser_0 g_ser_1 gb_ser_1 g_ser_2 gb_ser_2 g_ser_3 gb_ser_3 g_bin_0
+ gb_bin_0 g_bin_1 gb_bin_1 g_bin_2 gb_bin_2 g_bin_3 gb_bin_3 g_tout1_0 gb_tout1_0 g_tout1_1
+ gb_tout1_1 g_tout1_2 gb_tout1_2 g_tout1_3 gb_tout1_3 g_tout2_0 gb_tout2_0 g_tout2_1 gb_tout2_1
+ g_tout2_2 gb_tout2_2 g_tout2_3 gb_tout2_3 g_bgnd_0 g_bgnd_1 g_bgnd_2 g_bgnd_3 switch_driver

xstage
+ vin vout1 vout2 vdd_driver 0 t0 t1 t2 t3 b0 b1 b2 b3 g_tin_0 gb_tin_0 g_tin_1 gb_tin_1 g_tin_2
+ gb_tin_2 g_tin_3 gb_tin_3 g_ser_0 gb_ser_0 g_ser_1 gb_ser_1 g_ser_2 gb_ser_2 g_ser_3 gb_ser_3
+ g_bin_0 gb_bin_0 g_bin_1 gb_bin_1 g_bin_2 gb_bin_2 g_bin_3 gb_bin_3 g_tout1_0 gb_tout1_0 g_tout1_1
+ gb_tout1_1 g_tout1_2 gb_tout1_2 g_tout1_3 gb_tout1_3 g_tout2_0 gb_tout2_0 g_tout2_1 gb_tout2_1
+ g_tout2_2 gb_tout2_2 g_tout2_3 gb_tout2_3 g_bgnd_0 g_bgnd_1 g_bgnd_2 g_bgnd_3 power_stage

xloads
+ t0 t1 t2 t3 b0 b1 b2 b3 ph3 ph2 ph1 ph0 g_tin_0 gb_tin_0 g_tin_1 gb_tin_1 g_tin_2 gb_tin_2 g_tin_3
+ gb_tin_3 g_ser_0 gb_ser_0 g_ser_1 gb_ser_1 g_ser_2 gb_ser_2 g_ser_3 gb_ser_3 g_bin_0 gb_bin_0
+ g_bin_1 gb_bin_1 g_bin_2 gb_bin_2 g_bin_3 gb_bin_3 g_tout1_0 gb_tout1_0 g_tout1_1 gb_tout1_1
+ g_tout1_2 gb_tout1_2 g_tout1_3 gb_tout1_3 g_tout2_0 gb_tout2_0 g_tout2_1 gb_tout2_1 g_tout2_2
+ gb_tout2_2 g_tout2_3 gb_tout2_3 g_bgnd_0 g_bgnd_1 g_bgnd_2 g_bgnd_3 0 wire_loads

* Plates precharged for phase 0, and the counter started in state 01, so that the ring
* starts at the wrap at 21 ns and the window holds one whole ring period.
.ic v(vin)={vin} v(vout1)={vout1_start} v(vout2)={vout2_start}
.ic v(t0)={vin} v(b0)={vin*(1 - mode_level)/2} v(t1)={vout2_start} v(b1)=0
.ic v(t2)={vin*(1 + mode_level)/2} v(b2)=0 v(t3)={vout1_start} v(b3)={vin}

* Enable and run are high from the start: the retiming flip-flops start set and the ring cleared,
* so every phase stays low until the first tick raises ph0.
.param enable_start={vdd}
.ic v(xclock.xfen.s1)=0 v(xclock.xfw1.s1)=0 v(xclock.xfw2.s1)=0 v(xclock.xfw3.s1)=0
.ic v(xclock.xr0.s1)={vdd} v(xclock.xr1.s1)={vdd} v(xclock.xr2.s1)={vdd} v(xclock.xr3.s1)={vdd}
.ic v(xclock.xfa.s1)={vdd} v(xclock.xfb.s1)=0

* Device bypass moved single gaps by up to 0.13 ns and the smallest of the 60 by 0.02 ns
* (doc/simulation.md).
.option klu reltol=1e-4 bypass=1
.tran 5n 0.575u 0 1n

.control
define mx(a,b) 0.5*((a)+(b)+abs((a)-(b)))
define mn(a,b) 0.5*((a)+(b)-abs((a)-(b)))
save v(vin) v(vout1) v(vout2) v(t0) v(t1) v(t2) v(t3) v(b0) v(b1) v(b2) v(b3)
+ v(g_tin_0) v(gb_tin_0) v(g_tin_1) v(gb_tin_1) v(g_tin_2) v(gb_tin_2) v(g_tin_3) v(gb_tin_3)
+ v(g_ser_0) v(gb_ser_0) v(g_ser_1) v(gb_ser_1) v(g_ser_2) v(gb_ser_2) v(g_ser_3) v(gb_ser_3)
+ v(g_bin_0) v(gb_bin_0) v(g_bin_1) v(gb_bin_1) v(g_bin_2) v(gb_bin_2) v(g_bin_3) v(gb_bin_3)
+ v(g_tout1_0) v(gb_tout1_0) v(g_tout1_1) v(gb_tout1_1) v(g_tout1_2) v(gb_tout1_2)
+ v(g_tout1_3) v(gb_tout1_3) v(g_tout2_0) v(gb_tout2_0) v(g_tout2_1) v(gb_tout2_1)
+ v(g_tout2_2) v(gb_tout2_2) v(g_tout2_3) v(gb_tout2_3)
+ v(g_bgnd_0) v(g_bgnd_1) v(g_bgnd_2) v(g_bgnd_3)

* Normal, then High
foreach mode 0 1
  if $mode = 1
    alterparam mode_level = 1
    reset
  end
  run
  let best = 1
  set best_plate = none
  set best_off = none
  set best_on = none

  * gate overdrive of each switch beyond its threshold, positive while it conducts
  foreach i 0 1 2 3
    let ov_tin_$i = mx(v(g_tin_$i) - mn(v(t$i), v(vin)) - vtn, mx(v(t$i), v(vin)) - v(gb_tin_$i) - vtp)
    let ov_tout1_$i = mx(v(g_tout1_$i) - mn(v(t$i), v(vout1)) - vtn, mx(v(t$i), v(vout1)) - v(gb_tout1_$i) - vtp)
    let ov_tout2_$i = mx(v(g_tout2_$i) - mn(v(t$i), v(vout2)) - vtn, mx(v(t$i), v(vout2)) - v(gb_tout2_$i) - vtp)
    let ov_bin_$i = mx(v(g_bin_$i) - mn(v(b$i), v(vin)) - vtn, mx(v(b$i), v(vin)) - v(gb_bin_$i) - vtp)
    let ov_bgnd_$i = v(g_bgnd_$i) - mn(v(b$i), 0 * v(b$i)) - vtn
  end
  * ser_i links b_i to t_(i+2)
  let ov_ser_0 = mx(v(g_ser_0) - mn(v(b0), v(t2)) - vtn, mx(v(b0), v(t2)) - v(gb_ser_0) - vtp)
  let ov_ser_1 = mx(v(g_ser_1) - mn(v(b1), v(t3)) - vtn, mx(v(b1), v(t3)) - v(gb_ser_1) - vtp)
  let ov_ser_2 = mx(v(g_ser_2) - mn(v(b2), v(t0)) - vtn, mx(v(b2), v(t0)) - v(gb_ser_2) - vtp)
  let ov_ser_3 = mx(v(g_ser_3) - mn(v(b3), v(t1)) - vtn, mx(v(b3), v(t1)) - v(gb_ser_3) - vtp)

  foreach plate t0 t1 t2 t3 b0 b1 b2 b3
    * switches of the plate
    strcmp differ $plate t0
    if $differ = 0
      set members = ( tin_0 tout1_0 tout2_0 ser_2 )
    end
    strcmp differ $plate t1
    if $differ = 0
      set members = ( tin_1 tout1_1 tout2_1 ser_3 )
    end
    strcmp differ $plate t2
    if $differ = 0
      set members = ( tin_2 tout1_2 tout2_2 ser_0 )
    end
    strcmp differ $plate t3
    if $differ = 0
      set members = ( tin_3 tout1_3 tout2_3 ser_1 )
    end
    strcmp differ $plate b0
    if $differ = 0
      set members = ( bin_0 bgnd_0 ser_0 )
    end
    strcmp differ $plate b1
    if $differ = 0
      set members = ( bin_1 bgnd_1 ser_1 )
    end
    strcmp differ $plate b2
    if $differ = 0
      set members = ( bin_2 bgnd_2 ser_2 )
    end
    strcmp differ $plate b3
    if $differ = 0
      set members = ( bin_3 bgnd_3 ser_3 )
    end

    * on: largest overdrive at the plate; both: largest overdrive that two switches share
    let on = -10 + 0 * v(vin)
    let both = -10 + 0 * v(vin)
    set done_here = ( )
    foreach s $members
      foreach r $done_here
        let both = mx(both, mn(ov_$r, ov_$s))
      end
      let on = mx(on, ov_$s)
      set done_here = ( $done_here $s )
    end

    * Every stretch with no switch on counts as a gap, from a turn-off to the next turn-on, and
    * every stretch with two switches on as a negative gap, minus its length.
    let count = 0
    foreach kind gap overlap
      strcmp differ $kind gap
      if $differ = 0
        let level = on
        set start = fall
        set stop = rise
      else
        let level = both
        set start = rise
        set stop = fall
      end
      let t = window_start
      let tfrom = 0
      let tto = 0
      while t < window_end
        meas tran tfrom when level=0 $start=1 td=$&t > /dev/null
        if tfrom < t
          break
        end
        meas tran tto when level=0 $stop=1 td=$&tfrom > /dev/null
        if tto < tfrom
          break
        end
        if tto > window_end
          break
        end
        let count = count + 1
        if $differ = 0
          let length = tto - tfrom
        else
          let length = tfrom - tto
        end
        if length < best
          let best = length
          set best_plate = $plate
          * the switch on before and the one on after
          let before = tfrom - 0.2n
          let after = tto + 0.2n
          let top_before = -10
          let top_after = -10
          foreach s $members
            meas tran ov find ov_$s at=$&before > /dev/null
            if ov > top_before
              let top_before = ov
              set best_off = $s
            end
            meas tran ov find ov_$s at=$&after > /dev/null
            if ov > top_after
              let top_after = ov
              set best_on = $s
            end
          end
        end
        let t = tto
      end
    end

    * a plate that shows fewer boundaries than the window holds means a stuck or missing switch
    if count < boundaries
      echo "Error: plate $plate shows $&count boundaries in the window, fewer than $&boundaries"
    end
  end
  * each run leaves its figures in a plot of its own, so keep them in variables
  set gap_$mode = "$&best"
  set plate_$mode = $best_plate
  set off_$mode = $best_off
  set on_$mode = $best_on
end

let gap_normal = $gap_0
let gap_high = $gap_1
if gap_high < gap_normal
  let min_gap_ns = gap_high * 1e9
  echo "* shortest gap in High at plate $plate_1: $off_1 off, then $on_1 on"
else
  let min_gap_ns = gap_normal * 1e9
  echo "* shortest gap in Normal at plate $plate_0: $off_0 off, then $on_0 on"
end
let normal_gap_ns = gap_normal * 1e9
let high_gap_ns = gap_high * 1e9
print min_gap_ns
print normal_gap_ns
print high_gap_ns
.endc

.end
