* gamut-rail switch bench: on-resistance of every power-stage switch with its driver clocked

.include ../netlist/wire_loads.spice

.param vdd=1.8

vsupply vdd 0 {vdd}
rsupply vdd vdd_core 1

* phases at 2 MHz, 5 ns apart at half swing, 2 ns edges
vph0 ph0_src 0 pulse(0 {vdd} 5n 2n 2n 118n 500n)
vph1 ph1_src 0 pulse(0 {vdd} 130n 2n 2n 118n 500n)
vph2 ph2_src 0 pulse(0 {vdd} 255n 2n 2n 118n 500n)
vph3 ph3_src 0 pulse(0 {vdd} 380n 2n 2n 118n 500n)
rph0 ph0_src ph0 100
rph1 ph1_src ph1 100
rph2 ph2_src ph2 100
rph3 ph3_src ph3 100
vmode mode_src 0 0
rmode mode_src mode 100
venable enable_src 0 {vdd}
renable enable_src enable 100

* stage nodes held by sources; each plate hangs on its common level through an ammeter
vvin vin 0 dc 0.8
vvout1 vout1 0 dc 1.2
vvout2 vout2 0 dc 0.4
vtop top 0 dc 0.8
vbottom bottom 0 dc 0.4
vt0 t0 top dc 0
vt1 t1 top dc 0
vt2 t2 top dc 0
vt3 t3 top dc 0
vb0 b0 bottom dc 0
vb1 b1 bottom dc 0
vb2 b2 bottom dc 0
vb3 b3 bottom dc 0

xdriver ph3 ph2 ph1 ph0 mode enable vin t0 t1 t2 t3 b0 b1 b2 b3 vdd_core 0
+ g_tin_0 gb_tin_0 g_tin_1 gb_tin_1 g_tin_2 gb_tin_2 g_tin_3 gb_tin_3
+ g_ser_0 gb_ser_0 g_ser_1 gb_ser_1 g_ser_2 gb_ser_2 g_ser_3 gb_ser_3
+ g_bin_0 gb_bin_0 g_bin_1 gb_bin_1 g_bin_2 gb_bin_2 g_bin_3 gb_bin_3
+ g_tout1_0 gb_tout1_0 g_tout1_1 gb_tout1_1 g_tout1_2 gb_tout1_2 g_tout1_3 gb_tout1_3
+ g_tout2_0 gb_tout2_0 g_tout2_1 gb_tout2_1 g_tout2_2 gb_tout2_2 g_tout2_3 gb_tout2_3
+ g_bgnd_0 g_bgnd_1 g_bgnd_2 g_bgnd_3 switch_driver
xstage vin vout1 vout2 vdd_core 0 t0 t1 t2 t3 b0 b1 b2 b3
+ g_tin_0 gb_tin_0 g_tin_1 gb_tin_1 g_tin_2 gb_tin_2 g_tin_3 gb_tin_3
+ g_ser_0 gb_ser_0 g_ser_1 gb_ser_1 g_ser_2 gb_ser_2 g_ser_3 gb_ser_3
+ g_bin_0 gb_bin_0 g_bin_1 gb_bin_1 g_bin_2 gb_bin_2 g_bin_3 gb_bin_3
+ g_tout1_0 gb_tout1_0 g_tout1_1 gb_tout1_1 g_tout1_2 gb_tout1_2 g_tout1_3 gb_tout1_3
+ g_tout2_0 gb_tout2_0 g_tout2_1 gb_tout2_1 g_tout2_2 gb_tout2_2 g_tout2_3 gb_tout2_3
+ g_bgnd_0 g_bgnd_1 g_bgnd_2 g_bgnd_3 power_stage
xloads t0 t1 t2 t3 b0 b1 b2 b3 ph3 ph2 ph1 ph0
+ g_tin_0 gb_tin_0 g_tin_1 gb_tin_1 g_tin_2 gb_tin_2 g_tin_3 gb_tin_3
+ g_ser_0 gb_ser_0 g_ser_1 gb_ser_1 g_ser_2 gb_ser_2 g_ser_3 gb_ser_3
+ g_bin_0 gb_bin_0 g_bin_1 gb_bin_1 g_bin_2 gb_bin_2 g_bin_3 gb_bin_3
+ g_tout1_0 gb_tout1_0 g_tout1_1 gb_tout1_1 g_tout1_2 gb_tout1_2 g_tout1_3 gb_tout1_3
+ g_tout2_0 gb_tout2_0 g_tout2_1 gb_tout2_1 g_tout2_2 gb_tout2_2 g_tout2_3 gb_tout2_3
+ g_bgnd_0 g_bgnd_1 g_bgnd_2 g_bgnd_3 0 wire_loads

* No KLU here: with the zero-volt current probes and the extracted stage it took minutes
* for one 1 us step, against 14 s with the default solver. Device bypass moved no resistance
* by more than 0.15% at any corner (doc/simulation.md).
.option reltol=1e-4 bypass=1

* Each step runs one clock period from the operating point, where every switch is off and every
* bootstrap cap is charged to vdd as its off time leaves it. Against reading the second of two
* periods, the worst figures and curves agreed within 0.2% at tt, ss_cold and ff_hot, at about 60%
* of the CPU time (doc/simulation.md). A plate sits 10 mV from the other terminal of its switch,
* and the current is averaged over the last 25 ns of the switch's phase.
.control
set noaskquit
set tin_worst = 0
set bin_worst = 0
set tout1_worst = 0
set tout2_worst = 0
set ser_worst = 0
set bgnd_worst = 0
set stress = 0
set boost_off = 0
set plain_off = 0
set plain_on = 100
set logic = 0
set cells = ( tin_0 tin_1 tin_2 tin_3 bin_0 bin_1 bin_2 bin_3 )
set inputs = ( xlane0.tin_late xlane1.tin_late xlane2.tin_late xlane3.tin_late pe1 pe2 pe3 pe0 )
set boots = ( xlane0.xg_tin xlane1.xg_tin xlane2.xg_tin xlane3.xg_tin xlane0.xg_bin xlane1.xg_bin xlane2.xg_bin xlane3.xg_bin )
set plain = ( gb_tin_0 gb_tin_1 gb_tin_2 gb_tin_3 gb_bin_0 gb_bin_1 gb_bin_2 gb_bin_3
+ g_ser_0 g_ser_1 g_ser_2 g_ser_3 gb_ser_0 gb_ser_1 gb_ser_2 gb_ser_3
+ g_tout1_0 g_tout1_1 g_tout1_2 g_tout1_3 gb_tout1_0 gb_tout1_1 gb_tout1_2 gb_tout1_3
+ g_tout2_0 g_tout2_1 g_tout2_2 g_tout2_3 gb_tout2_0 gb_tout2_1 gb_tout2_2 gb_tout2_3
+ g_bgnd_0 g_bgnd_1 g_bgnd_2 g_bgnd_3 )

* tin and bin, plates 10 mV above vin
foreach x 0.60 0.65 0.70 0.75 0.80 0.85 0.90 0.95 1.00
  set tin_sum = 0
  set bin_sum = 0
  let level = $x + 0.01
  alter vvin dc=$x
  alter vtop dc=$&level
  alter vbottom dc=$&level
  alter vvout1 dc=$&level
  alter vvout2 dc=$&level
  tran 1n 0.52u 0 5n
  let half = v(vdd)[0]/2
  meas tran current avg i(vt0) from=95n to=120n > /dev/null
  let r = 0.01/abs(current)
  let sum = $tin_sum + r
  set tin_sum = $&sum
  if r > $tin_worst
    set tin_worst = $&r
  end
  meas tran current avg i(vb3) from=95n to=120n > /dev/null
  let r = 0.01/abs(current)
  let sum = $bin_sum + r
  set bin_sum = $&sum
  if r > $bin_worst
    set bin_worst = $&r
  end
  meas tran current avg i(vt1) from=220n to=245n > /dev/null
  let r = 0.01/abs(current)
  let sum = $tin_sum + r
  set tin_sum = $&sum
  if r > $tin_worst
    set tin_worst = $&r
  end
  meas tran current avg i(vb0) from=220n to=245n > /dev/null
  let r = 0.01/abs(current)
  let sum = $bin_sum + r
  set bin_sum = $&sum
  if r > $bin_worst
    set bin_worst = $&r
  end
  meas tran current avg i(vt2) from=345n to=370n > /dev/null
  let r = 0.01/abs(current)
  let sum = $tin_sum + r
  set tin_sum = $&sum
  if r > $tin_worst
    set tin_worst = $&r
  end
  meas tran current avg i(vb1) from=345n to=370n > /dev/null
  let r = 0.01/abs(current)
  let sum = $bin_sum + r
  set bin_sum = $&sum
  if r > $bin_worst
    set bin_worst = $&r
  end
  meas tran current avg i(vt3) from=470n to=495n > /dev/null
  let r = 0.01/abs(current)
  let sum = $tin_sum + r
  set tin_sum = $&sum
  if r > $tin_worst
    set tin_worst = $&r
  end
  meas tran current avg i(vb2) from=470n to=495n > /dev/null
  let r = 0.01/abs(current)
  let sum = $bin_sum + r
  set bin_sum = $&sum
  if r > $bin_worst
    set bin_worst = $&r
  end

  * turn-off: phase falls through half swing until the gate has passed the plate level
  meas tran phase_fall when v(ph0)=$&half fall=1 > /dev/null
  meas tran gate_off when v(g_tin_0)=$x fall=1 > /dev/null
  let r = 1e9*(gate_off - phase_fall)
  if r > $boost_off
    set boost_off = $&r
  end
  meas tran gate_off when v(g_bin_3)=$x fall=1 > /dev/null
  let r = 1e9*(gate_off - phase_fall)
  if r > $boost_off
    set boost_off = $&r
  end
  meas tran gate_off when v(g_tout1_3)=$x fall=1 > /dev/null
  let r = 1e9*(gate_off - phase_fall)
  if r > $plain_off
    set plain_off = $&r
  end
  meas tran gate_off when v(gb_tout1_3)=$x rise=1 > /dev/null
  let r = 1e9*(gate_off - phase_fall)
  if r > $plain_off
    set plain_off = $&r
  end
  meas tran gate_off when v(gb_tin_0)=$x rise=1 > /dev/null
  let r = 1e9*(gate_off - phase_fall)
  if r > $plain_off
    set plain_off = $&r
  end
  meas tran gate_off when v(gb_bin_3)=$x rise=1 > /dev/null
  let r = 1e9*(gate_off - phase_fall)
  if r > $plain_off
    set plain_off = $&r
  end
  meas tran phase_fall when v(ph1)=$&half fall=1 td=125n > /dev/null
  meas tran gate_off when v(g_tin_1)=$x fall=1 td=125n > /dev/null
  let r = 1e9*(gate_off - phase_fall)
  if r > $boost_off
    set boost_off = $&r
  end
  meas tran gate_off when v(g_bin_0)=$x fall=1 td=125n > /dev/null
  let r = 1e9*(gate_off - phase_fall)
  if r > $boost_off
    set boost_off = $&r
  end
  meas tran gate_off when v(g_tout1_0)=$x fall=1 td=125n > /dev/null
  let r = 1e9*(gate_off - phase_fall)
  if r > $plain_off
    set plain_off = $&r
  end
  meas tran gate_off when v(gb_tout1_0)=$x rise=1 td=125n > /dev/null
  let r = 1e9*(gate_off - phase_fall)
  if r > $plain_off
    set plain_off = $&r
  end
  meas tran gate_off when v(gb_tin_1)=$x rise=1 td=125n > /dev/null
  let r = 1e9*(gate_off - phase_fall)
  if r > $plain_off
    set plain_off = $&r
  end
  meas tran gate_off when v(gb_bin_0)=$x rise=1 td=125n > /dev/null
  let r = 1e9*(gate_off - phase_fall)
  if r > $plain_off
    set plain_off = $&r
  end
  meas tran phase_fall when v(ph2)=$&half fall=1 td=250n > /dev/null
  meas tran gate_off when v(g_tin_2)=$x fall=1 td=250n > /dev/null
  let r = 1e9*(gate_off - phase_fall)
  if r > $boost_off
    set boost_off = $&r
  end
  meas tran gate_off when v(g_bin_1)=$x fall=1 td=250n > /dev/null
  let r = 1e9*(gate_off - phase_fall)
  if r > $boost_off
    set boost_off = $&r
  end
  meas tran gate_off when v(g_tout1_1)=$x fall=1 td=250n > /dev/null
  let r = 1e9*(gate_off - phase_fall)
  if r > $plain_off
    set plain_off = $&r
  end
  meas tran gate_off when v(gb_tout1_1)=$x rise=1 td=250n > /dev/null
  let r = 1e9*(gate_off - phase_fall)
  if r > $plain_off
    set plain_off = $&r
  end
  meas tran gate_off when v(gb_tin_2)=$x rise=1 td=250n > /dev/null
  let r = 1e9*(gate_off - phase_fall)
  if r > $plain_off
    set plain_off = $&r
  end
  meas tran gate_off when v(gb_bin_1)=$x rise=1 td=250n > /dev/null
  let r = 1e9*(gate_off - phase_fall)
  if r > $plain_off
    set plain_off = $&r
  end
  meas tran phase_fall when v(ph3)=$&half fall=1 td=375n > /dev/null
  meas tran gate_off when v(g_tin_3)=$x fall=1 td=375n > /dev/null
  let r = 1e9*(gate_off - phase_fall)
  if r > $boost_off
    set boost_off = $&r
  end
  meas tran gate_off when v(g_bin_2)=$x fall=1 td=375n > /dev/null
  let r = 1e9*(gate_off - phase_fall)
  if r > $boost_off
    set boost_off = $&r
  end
  meas tran gate_off when v(g_tout1_2)=$x fall=1 td=375n > /dev/null
  let r = 1e9*(gate_off - phase_fall)
  if r > $plain_off
    set plain_off = $&r
  end
  meas tran gate_off when v(gb_tout1_2)=$x rise=1 td=375n > /dev/null
  let r = 1e9*(gate_off - phase_fall)
  if r > $plain_off
    set plain_off = $&r
  end
  meas tran gate_off when v(gb_tin_3)=$x rise=1 td=375n > /dev/null
  let r = 1e9*(gate_off - phase_fall)
  if r > $plain_off
    set plain_off = $&r
  end
  meas tran gate_off when v(gb_bin_2)=$x rise=1 td=375n > /dev/null
  let r = 1e9*(gate_off - phase_fall)
  if r > $plain_off
    set plain_off = $&r
  end

  * turn-on of the plain gates, which sets the margin against the dead time
  meas tran phase_rise when v(ph0)=$&half rise=1 > /dev/null
  meas tran gate_on when v(g_tout1_3)=$x rise=1 > /dev/null
  let r = 1e9*(gate_on - phase_rise)
  if r < $plain_on
    set plain_on = $&r
  end
  meas tran gate_on when v(gb_tout1_3)=$x fall=1 > /dev/null
  let r = 1e9*(gate_on - phase_rise)
  if r < $plain_on
    set plain_on = $&r
  end
  meas tran phase_rise when v(ph1)=$&half rise=1 td=125n > /dev/null
  meas tran gate_on when v(g_tout1_0)=$x rise=1 td=125n > /dev/null
  let r = 1e9*(gate_on - phase_rise)
  if r < $plain_on
    set plain_on = $&r
  end
  meas tran gate_on when v(gb_tout1_0)=$x fall=1 td=125n > /dev/null
  let r = 1e9*(gate_on - phase_rise)
  if r < $plain_on
    set plain_on = $&r
  end
  meas tran phase_rise when v(ph2)=$&half rise=1 td=250n > /dev/null
  meas tran gate_on when v(g_tout1_1)=$x rise=1 td=250n > /dev/null
  let r = 1e9*(gate_on - phase_rise)
  if r < $plain_on
    set plain_on = $&r
  end
  meas tran gate_on when v(gb_tout1_1)=$x fall=1 td=250n > /dev/null
  let r = 1e9*(gate_on - phase_rise)
  if r < $plain_on
    set plain_on = $&r
  end
  meas tran phase_rise when v(ph3)=$&half rise=1 td=375n > /dev/null
  meas tran gate_on when v(g_tout1_2)=$x rise=1 td=375n > /dev/null
  let r = 1e9*(gate_on - phase_rise)
  if r < $plain_on
    set plain_on = $&r
  end
  meas tran gate_on when v(gb_tout1_2)=$x fall=1 td=375n > /dev/null
  let r = 1e9*(gate_on - phase_rise)
  if r < $plain_on
    set plain_on = $&r
  end

  * oxide stress across every terminal pair of the bootstrap devices and the boosted switches
  let supply = v(vdd_core)
  let plate = v(top)
  let input = v(vin)
  foreach k 1 2 3 4 5 6 7 8
    set cell = $cells[$k]
    let on = v(xdriver.{$inputs[$k]})
    let off = v(xdriver.{$boots[$k]}.off)
    let gate = v(g_{$cell})
    let boost = v(xdriver.{$boots[$k]}.boost)
    let base = v(xdriver.{$boots[$k]}.base)
    let hold = v(xdriver.{$boots[$k]}.hold)
    let mid = v(xdriver.{$boots[$k]}.mid)
    let across = vector(25)
    let across[0] = vecmax(abs(on - off))
    let across[1] = vecmax(abs(on))
    let across[2] = vecmax(abs(off))
    let across[3] = vecmax(abs(supply - on))
    let across[4] = vecmax(abs(supply - off))
    let across[5] = vecmax(abs(supply - gate))
    let across[6] = vecmax(abs(boost - gate))
    let across[7] = vecmax(abs(boost - supply))
    let across[8] = vecmax(abs(gate - hold))
    let across[9] = vecmax(abs(boost - hold))
    let across[10] = vecmax(abs(hold - on))
    let across[11] = vecmax(abs(base - on))
    let across[12] = vecmax(abs(hold - base))
    let across[13] = vecmax(abs(gate - base))
    let across[14] = vecmax(abs(base - input))
    let across[15] = vecmax(abs(gate - input))
    let across[16] = vecmax(abs(on - input))
    let across[17] = vecmax(abs(off - base))
    let across[18] = vecmax(abs(base))
    let across[19] = vecmax(abs(gate - mid))
    let across[20] = vecmax(abs(supply - mid))
    let across[21] = vecmax(abs(off - mid))
    let across[22] = vecmax(abs(mid - base))
    let across[23] = vecmax(abs(gate - plate))
    let across[24] = vecmax(abs(plate - input))
    let r = vecmax(across)
    if r > $stress
      set stress = $&r
    end
  end

  * the same for the plain inverter outputs, for reference
  foreach net $plain
    let out = v($net)
    let r = vecmax(out)
    if r > $logic
      set logic = $&r
    end
    let r = vecmax(supply - out)
    if r > $logic
      set logic = $&r
    end
  end
  let mean = $tin_sum / 4
  echo "switch_point tin $x $&mean"
  let mean = $bin_sum / 4
  echo "switch_point bin $x $&mean"
  destroy all
end

* tout1, plates 10 mV above vout1
foreach x 1.05 1.15 1.25 1.35 1.45 1.55 1.60
  set tout1_sum = 0
  let level = $x + 0.01
  alter vvin dc=0.8
  alter vvout1 dc=$x
  alter vtop dc=$&level
  alter vvout2 dc=$&level
  alter vbottom dc=0.8
  tran 1n 0.52u 0 5n
  meas tran current avg i(vt3) from=95n to=120n > /dev/null
  let r = 0.01/abs(current)
  let sum = $tout1_sum + r
  set tout1_sum = $&sum
  if r > $tout1_worst
    set tout1_worst = $&r
  end
  meas tran current avg i(vt0) from=220n to=245n > /dev/null
  let r = 0.01/abs(current)
  let sum = $tout1_sum + r
  set tout1_sum = $&sum
  if r > $tout1_worst
    set tout1_worst = $&r
  end
  meas tran current avg i(vt1) from=345n to=370n > /dev/null
  let r = 0.01/abs(current)
  let sum = $tout1_sum + r
  set tout1_sum = $&sum
  if r > $tout1_worst
    set tout1_worst = $&r
  end
  meas tran current avg i(vt2) from=470n to=495n > /dev/null
  let r = 0.01/abs(current)
  let sum = $tout1_sum + r
  set tout1_sum = $&sum
  if r > $tout1_worst
    set tout1_worst = $&r
  end
  let mean = $tout1_sum / 4
  echo "switch_point tout1 $x $&mean"
  destroy all
end

* tout2, plates 10 mV above vout2
foreach x 0.25 0.35 0.45 0.55 0.65 0.75 0.80
  set tout2_sum = 0
  let level = $x + 0.01
  alter vvin dc=0.8
  alter vvout2 dc=$x
  alter vtop dc=$&level
  alter vvout1 dc=$&level
  alter vbottom dc=0.8
  tran 1n 0.52u 0 5n
  meas tran current avg i(vt1) from=95n to=120n > /dev/null
  let r = 0.01/abs(current)
  let sum = $tout2_sum + r
  set tout2_sum = $&sum
  if r > $tout2_worst
    set tout2_worst = $&r
  end
  meas tran current avg i(vt2) from=220n to=245n > /dev/null
  let r = 0.01/abs(current)
  let sum = $tout2_sum + r
  set tout2_sum = $&sum
  if r > $tout2_worst
    set tout2_worst = $&r
  end
  meas tran current avg i(vt3) from=345n to=370n > /dev/null
  let r = 0.01/abs(current)
  let sum = $tout2_sum + r
  set tout2_sum = $&sum
  if r > $tout2_worst
    set tout2_worst = $&r
  end
  meas tran current avg i(vt0) from=470n to=495n > /dev/null
  let r = 0.01/abs(current)
  let sum = $tout2_sum + r
  set tout2_sum = $&sum
  if r > $tout2_worst
    set tout2_worst = $&r
  end
  let mean = $tout2_sum / 4
  echo "switch_point tout2 $x $&mean"
  destroy all
end

* ser, bottom plates 10 mV above the top plates
foreach x 0.30 0.40 0.50
  set ser_sum = 0
  let level = $x + 0.01
  alter vvin dc=0.8
  alter vtop dc=$x
  alter vbottom dc=$&level
  alter vvout1 dc=$x
  alter vvout2 dc=$x
  tran 1n 0.52u 0 5n
  meas tran current avg i(vb0) from=95n to=120n > /dev/null
  let r = 0.01/abs(current)
  let sum = $ser_sum + r
  set ser_sum = $&sum
  if r > $ser_worst
    set ser_worst = $&r
  end
  meas tran current avg i(vb1) from=220n to=245n > /dev/null
  let r = 0.01/abs(current)
  let sum = $ser_sum + r
  set ser_sum = $&sum
  if r > $ser_worst
    set ser_worst = $&r
  end
  meas tran current avg i(vb2) from=345n to=370n > /dev/null
  let r = 0.01/abs(current)
  let sum = $ser_sum + r
  set ser_sum = $&sum
  if r > $ser_worst
    set ser_worst = $&r
  end
  meas tran current avg i(vb3) from=470n to=495n > /dev/null
  let r = 0.01/abs(current)
  let sum = $ser_sum + r
  set ser_sum = $&sum
  if r > $ser_worst
    set ser_worst = $&r
  end
  let mean = $ser_sum / 4
  echo "switch_point ser $x $&mean"
  destroy all
end

* bgnd, bottom plates 10 to 110 mV above vss, in both of its phases
foreach x 0.00 0.05 0.10
  set bgnd_sum = 0
  let level = $x + 0.01
  alter vvin dc=0.8
  alter vbottom dc=$&level
  alter vtop dc=0.4
  alter vvout2 dc=0.4
  alter vvout1 dc=1.2
  tran 1n 0.52u 0 5n
  meas tran current avg i(vb2) from=95n to=120n > /dev/null
  let r = level/abs(current)
  let sum = $bgnd_sum + r
  set bgnd_sum = $&sum
  if r > $bgnd_worst
    set bgnd_worst = $&r
  end
  meas tran current avg i(vb1) from=95n to=120n > /dev/null
  let r = level/abs(current)
  let sum = $bgnd_sum + r
  set bgnd_sum = $&sum
  if r > $bgnd_worst
    set bgnd_worst = $&r
  end
  meas tran current avg i(vb3) from=220n to=245n > /dev/null
  let r = level/abs(current)
  let sum = $bgnd_sum + r
  set bgnd_sum = $&sum
  if r > $bgnd_worst
    set bgnd_worst = $&r
  end
  meas tran current avg i(vb2) from=220n to=245n > /dev/null
  let r = level/abs(current)
  let sum = $bgnd_sum + r
  set bgnd_sum = $&sum
  if r > $bgnd_worst
    set bgnd_worst = $&r
  end
  meas tran current avg i(vb0) from=345n to=370n > /dev/null
  let r = level/abs(current)
  let sum = $bgnd_sum + r
  set bgnd_sum = $&sum
  if r > $bgnd_worst
    set bgnd_worst = $&r
  end
  meas tran current avg i(vb3) from=345n to=370n > /dev/null
  let r = level/abs(current)
  let sum = $bgnd_sum + r
  set bgnd_sum = $&sum
  if r > $bgnd_worst
    set bgnd_worst = $&r
  end
  meas tran current avg i(vb1) from=470n to=495n > /dev/null
  let r = level/abs(current)
  let sum = $bgnd_sum + r
  set bgnd_sum = $&sum
  if r > $bgnd_worst
    set bgnd_worst = $&r
  end
  meas tran current avg i(vb0) from=470n to=495n > /dev/null
  let r = level/abs(current)
  let sum = $bgnd_sum + r
  set bgnd_sum = $&sum
  if r > $bgnd_worst
    set bgnd_worst = $&r
  end
  let mean = $bgnd_sum / 8
  echo "switch_point bgnd $x $&mean"
  destroy all
end

* figures
let tin_worst_ohm = $tin_worst
let bin_worst_ohm = $bin_worst
let tout1_worst_ohm = $tout1_worst
let tout2_worst_ohm = $tout2_worst
let ser_worst_ohm = $ser_worst
let bgnd_worst_ohm = $bgnd_worst
let every = vector(6)
let every[0] = tin_worst_ohm
let every[1] = bin_worst_ohm
let every[2] = tout1_worst_ohm
let every[3] = tout2_worst_ohm
let every[4] = ser_worst_ohm
let every[5] = bgnd_worst_ohm
let worst_ohm = vecmax(every)
let stress_v = $stress
let boost_off_ns = $boost_off
let plain_off_ns = $plain_off
let plain_on_ns = $plain_on
let logic_v = $logic
print tin_worst_ohm bin_worst_ohm tout1_worst_ohm tout2_worst_ohm ser_worst_ohm bgnd_worst_ohm
print worst_ohm stress_v logic_v boost_off_ns plain_off_ns plain_on_ns
quit
.endc

.end
