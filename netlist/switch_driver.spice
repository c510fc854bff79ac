* gamut-rail switch driver: phase router and gate drivers for the power stage

* minimum inverter
.subckt drv_inv a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends drv_inv

* final stage for the 10 to 20 fF switch gates, about 1 ns
.subckt drv_inv2 a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
.ends drv_inv2

.subckt drv_nand2 a b y vdd vss
xna y a mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends drv_nand2

.subckt drv_nand3 a b c y vdd vss
xna y a mid1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnb mid1 b mid2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnc mid2 c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends drv_nand3

.subckt drv_nor2 a b y vdd vss
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpb y b mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends drv_nor2

* slow inverter for the start-up sequence
.subckt drv_inv_slow a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends drv_inv_slow

* y follows a, rising about 1 ns late and falling at once
.subckt drv_rise_delay a y vdd vss
xslow1 a late_b vdd vss drv_inv_slow
xslow2 late_b late vdd vss drv_inv_slow
xboth a late y_b vdd vss drv_nand2
xout y_b y vdd vss drv_inv
.ends drv_rise_delay

* Inverters on a rail below vdd, PMOS source and n-well on the rail. An input at vdd turns the
* PMOS fully off, so they read vdd-level commands without a level shifter.
.subckt drv_inv_low a y rail vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp y a rail rail sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends drv_inv_low

* bgnd gate on vgate
.subckt drv_inv_bgnd a y rail vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ off within the dead time, and holds the gate against the plate's kick
xp y a rail rail sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ about 25 fF of bgnd gate from a rail 0.4 to 0.6 V under vdd
.ends drv_inv_bgnd

* bin's PMOS gate on vin
.subckt drv_inv_vin a y rail vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xp y a rail rail sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ at Vin 0.6 V and ss_cold it still lifts the gate past vin - vtp within the dead time
.ends drv_inv_vin

* fast fall, slow rise: ser's NMOS gate, and the interlock copy of bgnd's gate
* On ser the weak pull-up lets tin lift the floating bottom plate off ground before the link's gate
* reaches vdd, so the gate never sits at vdd over a plate below ground.
.subckt drv_inv_late a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ about 2 ns to vdd on the link's 8 fF
.ends drv_inv_late

* gate rail one threshold below vdd
.subckt drv_vgate vgate vdd vss

* diode, body on vss
xdiode0 vdd vdd vgate vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6  $ 160 um in all, 0.55 V at ss_cold under the 0.4 uA of switching
xdiode1 vdd vdd vgate vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6
xdiode2 vdd vdd vgate vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6
xdiode3 vdd vdd vgate vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6
xdiode4 vdd vdd vgate vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6
xdiode5 vdd vdd vgate vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6
xdiode6 vdd vdd vgate vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6
xdiode7 vdd vdd vgate vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6

* bleed, two stacks of three diodes
xbleed0a vgate vgate bleed0b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ about 0.1 uA at ff_hot, under 1 nA at ss_cold
xbleed0b bleed0b bleed0b bleed0c vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbleed0c bleed0c bleed0c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbleed1a vgate vgate bleed1b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbleed1b bleed1b bleed1b bleed1c vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbleed1c bleed1c bleed1c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* reservoir
xreservoir0 vgate vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 3.6 pF in all, about 20 mV per pair of bgnd edges
xreservoir1 vgate vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends drv_vgate

* constant-Vgs bootstrap for the tin and bin NMOS gates
* While on is low the cap charges to vdd and the gate sits at base (0 V). While on is high base
* follows the switch's own plate and the cap lifts the gate to about plate + 0.85 vdd. The plate
* is the switch's lower terminal while it conducts, so neither gate-source nor gate-drain passes
* the cap voltage even while an inrush holds the plate far below vin. The gate discharges into
* base rather than vss, so during the turn-off edge no oxide sees more than the cap voltage.
.subckt drv_bootstrap on plate gate vdd vss
xoff on off vdd vss drv_inv

* bootstrap cap
xcap boost base sky130_fd_pr__cap_mim_m3_1 w=7 l=7  $ 102 fF against about 17 fF on the gate, which leaves 0.85 vdd of drive

* charge and pass, wells on the boost node
xcharge vdd gate boost boost sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ a whole off time to recharge
xpass gate hold boost boost sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ gate up within 1 ns

* pass gate control
xrelease hold on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkick hold on base vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfollow hold gate base vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* base to the plate while on, to vss while off
* The assist device drives base from the first moment of turn-on, before the gate is high enough
* for the input device. Without it base floats while the cap feeds the gate, and base and hold dip
* to -0.5 V at ff_hot, which puts 2.5 V across the release PMOS.
xinput base gate plate vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, its crowbar from the plate at turn-off costs efficiency
xassist base on plate vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ 0.42 um still lets base dip 75 mV
xbase base off vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ beats the input device at turn-off

* gate discharge, cascoded because the gate sits near plate + vdd while on
xcascode gate vdd mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ gate below the plate within 1.5 ns at ss_cold
xdischarge mid off base vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends drv_bootstrap

* One capacitor's router and gate drivers. Phase pins are named by the role they carry for this
* capacitor, so the four lanes differ only in the rotation of the phases they are given.
.subckt drv_lane pe0 pe1 pe2 pe3 peb0 peb1 peb2 peb3 mode mode_b empty_b precharge_b top bottom
+ vgate vin vdd vss g_tin gb_tin g_ser gb_ser g_bin gb_bin g_tout1 gb_tout1 g_tout2 gb_tout2 g_bgnd

* bgnd: roles 2 and 3, and 0 in High
xbgnd_high mode pe0 bgnd_high_b vdd vss drv_nand2
xbgnd_on peb2 peb3 bgnd_high_b bgnd_on vdd vss drv_nand3
xbgnd_on_b bgnd_on bgnd_on_b vdd vss drv_inv
xg_bgnd bgnd_on_b g_bgnd vgate vss drv_inv_bgnd
* vdd-level copy of bgnd's gate for the interlocks, rising late like the gate on its load
xbgnd_copy bgnd_on_b bgnd_copy vdd vss drv_inv_late

* tin: role 0, and 2 in High, where the NMOS waits for bgnd to take the top plate down from 2 Vin
xtin_high mode pe2 tin_high_b vdd vss drv_nand2
xtin_on peb0 tin_high_b precharge_b tin_on vdd vss drv_nand3
xtin_on_b tin_on tin_on_b vdd vss drv_inv
xtin_wait mode_b bgnd_copy tin_wait vdd vss drv_nor2
xtin_late tin_on_b tin_wait tin_late vdd vss drv_nor2
xg_tin tin_late top g_tin vdd vss drv_bootstrap
xgb_tin tin_on gb_tin vdd vss drv_inv2

* ser: role 0 in Normal, and the start-up sequence
xser_run_b mode_b pe0 ser_run_b vdd vss drv_nand2
xser_on ser_run_b empty_b ser_on vdd vss drv_nand2
xser_on_b ser_on ser_on_b vdd vss drv_inv
xg_ser ser_on_b g_ser vdd vss drv_inv_late
xgb_ser ser_on gb_ser vgate vss drv_inv_low

* bin: role 1
xg_bin pe1 bottom g_bin vdd vss drv_bootstrap
xgb_bin pe1 gb_bin vin vss drv_inv_vin

* tout1: role 1, and the start-up sequence
xtout1_on peb1 precharge_b tout1_on vdd vss drv_nand2
xtout1_off tout1_on tout1_off vdd vss drv_inv
xg_tout1 tout1_off g_tout1 vdd vss drv_inv2
xgb_tout1 tout1_on gb_tout1 vdd vss drv_inv2

* tout2: role 3, once bgnd holds the bottom plate
xtout2_on_b pe3 bgnd_copy tout2_on_b vdd vss drv_nand2
xtout2_on tout2_on_b tout2_on vdd vss drv_inv
xg_tout2 tout2_on_b g_tout2 vdd vss drv_inv2
xgb_tout2 tout2_on gb_tout2 vdd vss drv_inv2
.ends drv_lane

.subckt switch_driver
+ ph3 ph2 ph1 ph0 mode run vin t0 t1 t2 t3 b0 b1 b2 b3 vdd vss g_tin_0 gb_tin_0 g_tin_1 gb_tin_1
+ g_tin_2 gb_tin_2 g_tin_3 gb_tin_3 g_ser_0 gb_ser_0 g_ser_1 gb_ser_1 g_ser_2 gb_ser_2 g_ser_3
+ gb_ser_3 g_bin_0 gb_bin_0 g_bin_1 gb_bin_1 g_bin_2 gb_bin_2 g_bin_3 gb_bin_3 g_tout1_0 gb_tout1_0
+ g_tout1_1 gb_tout1_1 g_tout1_2 gb_tout1_2 g_tout1_3 gb_tout1_3 g_tout2_0 gb_tout2_0 g_tout2_1
+ gb_tout2_1 g_tout2_2 gb_tout2_2 g_tout2_3 gb_tout2_3 g_bgnd_0 g_bgnd_1 g_bgnd_2 g_bgnd_3

xrail vgate vdd vss drv_vgate

* running phases, pe_p and its complement peb_p
xpeb0 ph0 run peb0 vdd vss drv_nand2
xpe0 peb0 pe0 vdd vss drv_inv2
xpeb1 ph1 run peb1 vdd vss drv_nand2
xpe1 peb1 pe1 vdd vss drv_inv2
xpeb2 ph2 run peb2 vdd vss drv_nand2
xpe2 peb2 pe2 vdd vss drv_inv2
xpeb3 ph3 run peb3 vdd vss drv_nand2
xpe3 peb3 pe3 vdd vss drv_inv2
xmode_b mode mode_b vdd vss drv_inv

* Start-up sequence, while run is low (enable low, and a fixed time after each rise of enable).
* Once the phase switches have opened, every ser closes, so each pair of capacitors discharges
* around its own series loop. No bgnd closes, because a loop grounded through bgnd pulls a
* bottom plate below ground by its discharge current. Then every tin and tout1 closes, which
* holds the empty capacitors at vin and charges Vout1 to vin, so that the first role-1 phases
* cannot charge a capacitor backwards into a Vout1 still below vin.
xrun_b run run_b vdd vss drv_inv
xempty_early run_b empty_early vdd vss drv_rise_delay
xempty empty_early empty vdd vss drv_rise_delay
xempty_b empty empty_b vdd vss drv_inv
xprecharge empty precharge vdd vss drv_rise_delay
xprecharge_b precharge precharge_b vdd vss drv_inv

* capacitor i takes role r in phase i + r
xlane0 pe0 pe1 pe2 pe3 peb0 peb1 peb2 peb3 mode mode_b empty_b precharge_b t0 b0 vgate vin vdd vss
+ g_tin_0 gb_tin_0 g_ser_0 gb_ser_0 g_bin_0 gb_bin_0 g_tout1_0 gb_tout1_0 g_tout2_0 gb_tout2_0 g_bgnd_0 drv_lane
xlane1 pe1 pe2 pe3 pe0 peb1 peb2 peb3 peb0 mode mode_b empty_b precharge_b t1 b1 vgate vin vdd vss
+ g_tin_1 gb_tin_1 g_ser_1 gb_ser_1 g_bin_1 gb_bin_1 g_tout1_1 gb_tout1_1 g_tout2_1 gb_tout2_1 g_bgnd_1 drv_lane
xlane2 pe2 pe3 pe0 pe1 peb2 peb3 peb0 peb1 mode mode_b empty_b precharge_b t2 b2 vgate vin vdd vss
+ g_tin_2 gb_tin_2 g_ser_2 gb_ser_2 g_bin_2 gb_bin_2 g_tout1_2 gb_tout1_2 g_tout2_2 gb_tout2_2 g_bgnd_2 drv_lane
xlane3 pe3 pe0 pe1 pe2 peb3 peb0 peb1 peb2 mode mode_b empty_b precharge_b t3 b3 vgate vin vdd vss
+ g_tin_3 gb_tin_3 g_ser_3 gb_ser_3 g_bin_3 gb_bin_3 g_tout1_3 gb_tout1_3 g_tout2_3 gb_tout2_3 g_bgnd_3 drv_lane

.ends switch_driver
