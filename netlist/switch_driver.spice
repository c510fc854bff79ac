* gamut-rail switch driver: phase router and gate drivers for the power stage

* gate rail about one lvt threshold below vdd, for the bgnd on level and the ser PMOS off level
* The diode sets the level while bgnd switches. The bleed stacks conduct only near 3 Vth, so they
* hold vgate 0.2 V under vdd at ff_hot with no switching and let it rise at ss_cold.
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

* slow inverter for the enable-low delays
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

.subckt switch_driver
+ ph3 ph2 ph1 ph0 mode enable t0 t1 t2 t3 b0 b1 b2 b3 vdd vss g_tin_0 gb_tin_0 g_tin_1 gb_tin_1
+ g_tin_2 gb_tin_2 g_tin_3 gb_tin_3 g_ser_0 gb_ser_0 g_ser_1 gb_ser_1 g_ser_2 gb_ser_2 g_ser_3
+ gb_ser_3 g_bin_0 gb_bin_0 g_bin_1 gb_bin_1 g_bin_2 gb_bin_2 g_bin_3 gb_bin_3 g_tout1_0 gb_tout1_0
+ g_tout1_1 gb_tout1_1 g_tout1_2 gb_tout1_2 g_tout1_3 gb_tout1_3 g_tout2_0 gb_tout2_0 g_tout2_1
+ gb_tout2_1 g_tout2_2 gb_tout2_2 g_tout2_3 gb_tout2_3 g_bgnd_0 g_bgnd_1 g_bgnd_2 g_bgnd_3

* enabled phases, pe_p and its complement peb_p
xpeb0 ph0 enable peb0 vdd vss drv_nand2
xpe0 peb0 pe0 vdd vss drv_inv2
xpeb1 ph1 enable peb1 vdd vss drv_nand2
xpe1 peb1 pe1 vdd vss drv_inv2
xpeb2 ph2 enable peb2 vdd vss drv_nand2
xpe2 peb2 pe2 vdd vss drv_inv2
xpeb3 ph3 enable peb3 vdd vss drv_nand2
xpe3 peb3 pe3 vdd vss drv_inv2
xmode_b mode mode_b vdd vss drv_inv

* Enable low empties the flying capacitors and brings Vout1 to vin. Once the phase switches have
* opened, every ser closes, so each pair of capacitors discharges around its own series loop.
* No bgnd closes, because a loop grounded through bgnd pulls a bottom plate below ground by its
* discharge current. Then every tin and tout1 closes, which holds the empty capacitors at vin and
* charges Vout1 to vin, so that the first role-1 phases after enable cannot charge a capacitor
* backwards into a Vout1 still below vin. The ring starts about one logic clock after enable
* rises, long after both have fallen.
xenable_b enable enable_b vdd vss drv_inv
xempty_early enable_b empty_early vdd vss drv_rise_delay
xempty empty_early empty vdd vss drv_rise_delay
xempty_b empty empty_b vdd vss drv_inv
xprecharge empty precharge vdd vss drv_rise_delay
xprecharge_b precharge precharge_b vdd vss drv_inv

* capacitor 0: roles 0, 1, 2, 3 fall in phases 0, 1, 2, 3
* Interlocks on bgnd's own gate. In High, tin waits for bgnd, which takes a top plate coming from
* Vout1 back below vin before the plate-referenced bootstrap lifts the gate over it. tout2 waits
* for bgnd, which opens for the dead time between roles 2 and 3, so that b_i is grounded again
* before the capacitor meets Vout2.
xtin_high_0 mode pe2 tin_high_b0 vdd vss drv_nand2
xtin_on_0 peb0 tin_high_b0 precharge_b tin_on0 vdd vss drv_nand3
xtin_on_b_0 tin_on0 tin_on_b0 vdd vss drv_inv
xtin_wait_0 mode_b g_bgnd_0 tin_wait0 vdd vss drv_nor2
xtin_late_0 tin_on_b0 tin_wait0 tin_late0 vdd vss drv_nor2
xg_tin_0 tin_late0 t0 g_tin_0 vdd vss drv_bootstrap
xgb_tin_0 tin_on0 gb_tin_0 vdd vss drv_inv2
xser_run_b_0 mode_b pe0 ser_run_b0 vdd vss drv_nand2
xser_on_0 ser_run_b0 empty_b ser_on0 vdd vss drv_nand2
xser_on_b_0 ser_on0 ser_on_b0 vdd vss drv_inv
xg_ser_0 ser_on_b0 g_ser_0 vdd vss drv_inv
xgb_ser_0 ser_on0 gb_ser_0 vdd vss drv_inv
xg_bin_0 pe1 b0 g_bin_0 vdd vss drv_bootstrap
xgb_bin_0 pe1 gb_bin_0 vdd vss drv_inv2
xtout1_on_0 peb1 precharge_b tout1_on0 vdd vss drv_nand2
xtout1_off_0 tout1_on0 tout1_off0 vdd vss drv_inv
xg_tout1_0 tout1_off0 g_tout1_0 vdd vss drv_inv2
xgb_tout1_0 tout1_on0 gb_tout1_0 vdd vss drv_inv2
xtout2_on_b_0 pe3 g_bgnd_0 tout2_on_b0 vdd vss drv_nand2
xtout2_on_0 tout2_on_b0 tout2_on0 vdd vss drv_inv
xg_tout2_0 tout2_on_b0 g_tout2_0 vdd vss drv_inv2
xgb_tout2_0 tout2_on0 gb_tout2_0 vdd vss drv_inv2
xbgnd_high_0 mode pe0 bgnd_high_b0 vdd vss drv_nand2
xbgnd_on_0 peb2 peb3 bgnd_high_b0 bgnd_on0 vdd vss drv_nand3
xbgnd_on_b_0 bgnd_on0 bgnd_on_b0 vdd vss drv_inv
xg_bgnd_0 bgnd_on_b0 g_bgnd_0 vdd vss drv_inv

* capacitor 1: roles 0, 1, 2, 3 fall in phases 1, 2, 3, 0
xtin_high_1 mode pe3 tin_high_b1 vdd vss drv_nand2
xtin_on_1 peb1 tin_high_b1 precharge_b tin_on1 vdd vss drv_nand3
xtin_on_b_1 tin_on1 tin_on_b1 vdd vss drv_inv
xtin_wait_1 mode_b g_bgnd_1 tin_wait1 vdd vss drv_nor2
xtin_late_1 tin_on_b1 tin_wait1 tin_late1 vdd vss drv_nor2
xg_tin_1 tin_late1 t1 g_tin_1 vdd vss drv_bootstrap
xgb_tin_1 tin_on1 gb_tin_1 vdd vss drv_inv2
xser_run_b_1 mode_b pe1 ser_run_b1 vdd vss drv_nand2
xser_on_1 ser_run_b1 empty_b ser_on1 vdd vss drv_nand2
xser_on_b_1 ser_on1 ser_on_b1 vdd vss drv_inv
xg_ser_1 ser_on_b1 g_ser_1 vdd vss drv_inv
xgb_ser_1 ser_on1 gb_ser_1 vdd vss drv_inv
xg_bin_1 pe2 b1 g_bin_1 vdd vss drv_bootstrap
xgb_bin_1 pe2 gb_bin_1 vdd vss drv_inv2
xtout1_on_1 peb2 precharge_b tout1_on1 vdd vss drv_nand2
xtout1_off_1 tout1_on1 tout1_off1 vdd vss drv_inv
xg_tout1_1 tout1_off1 g_tout1_1 vdd vss drv_inv2
xgb_tout1_1 tout1_on1 gb_tout1_1 vdd vss drv_inv2
xtout2_on_b_1 pe0 g_bgnd_1 tout2_on_b1 vdd vss drv_nand2
xtout2_on_1 tout2_on_b1 tout2_on1 vdd vss drv_inv
xg_tout2_1 tout2_on_b1 g_tout2_1 vdd vss drv_inv2
xgb_tout2_1 tout2_on1 gb_tout2_1 vdd vss drv_inv2
xbgnd_high_1 mode pe1 bgnd_high_b1 vdd vss drv_nand2
xbgnd_on_1 peb3 peb0 bgnd_high_b1 bgnd_on1 vdd vss drv_nand3
xbgnd_on_b_1 bgnd_on1 bgnd_on_b1 vdd vss drv_inv
xg_bgnd_1 bgnd_on_b1 g_bgnd_1 vdd vss drv_inv

* capacitor 2: roles 0, 1, 2, 3 fall in phases 2, 3, 0, 1
xtin_high_2 mode pe0 tin_high_b2 vdd vss drv_nand2
xtin_on_2 peb2 tin_high_b2 precharge_b tin_on2 vdd vss drv_nand3
xtin_on_b_2 tin_on2 tin_on_b2 vdd vss drv_inv
xtin_wait_2 mode_b g_bgnd_2 tin_wait2 vdd vss drv_nor2
xtin_late_2 tin_on_b2 tin_wait2 tin_late2 vdd vss drv_nor2
xg_tin_2 tin_late2 t2 g_tin_2 vdd vss drv_bootstrap
xgb_tin_2 tin_on2 gb_tin_2 vdd vss drv_inv2
xser_run_b_2 mode_b pe2 ser_run_b2 vdd vss drv_nand2
xser_on_2 ser_run_b2 empty_b ser_on2 vdd vss drv_nand2
xser_on_b_2 ser_on2 ser_on_b2 vdd vss drv_inv
xg_ser_2 ser_on_b2 g_ser_2 vdd vss drv_inv
xgb_ser_2 ser_on2 gb_ser_2 vdd vss drv_inv
xg_bin_2 pe3 b2 g_bin_2 vdd vss drv_bootstrap
xgb_bin_2 pe3 gb_bin_2 vdd vss drv_inv2
xtout1_on_2 peb3 precharge_b tout1_on2 vdd vss drv_nand2
xtout1_off_2 tout1_on2 tout1_off2 vdd vss drv_inv
xg_tout1_2 tout1_off2 g_tout1_2 vdd vss drv_inv2
xgb_tout1_2 tout1_on2 gb_tout1_2 vdd vss drv_inv2
xtout2_on_b_2 pe1 g_bgnd_2 tout2_on_b2 vdd vss drv_nand2
xtout2_on_2 tout2_on_b2 tout2_on2 vdd vss drv_inv
xg_tout2_2 tout2_on_b2 g_tout2_2 vdd vss drv_inv2
xgb_tout2_2 tout2_on2 gb_tout2_2 vdd vss drv_inv2
xbgnd_high_2 mode pe2 bgnd_high_b2 vdd vss drv_nand2
xbgnd_on_2 peb0 peb1 bgnd_high_b2 bgnd_on2 vdd vss drv_nand3
xbgnd_on_b_2 bgnd_on2 bgnd_on_b2 vdd vss drv_inv
xg_bgnd_2 bgnd_on_b2 g_bgnd_2 vdd vss drv_inv

* capacitor 3: roles 0, 1, 2, 3 fall in phases 3, 0, 1, 2
xtin_high_3 mode pe1 tin_high_b3 vdd vss drv_nand2
xtin_on_3 peb3 tin_high_b3 precharge_b tin_on3 vdd vss drv_nand3
xtin_on_b_3 tin_on3 tin_on_b3 vdd vss drv_inv
xtin_wait_3 mode_b g_bgnd_3 tin_wait3 vdd vss drv_nor2
xtin_late_3 tin_on_b3 tin_wait3 tin_late3 vdd vss drv_nor2
xg_tin_3 tin_late3 t3 g_tin_3 vdd vss drv_bootstrap
xgb_tin_3 tin_on3 gb_tin_3 vdd vss drv_inv2
xser_run_b_3 mode_b pe3 ser_run_b3 vdd vss drv_nand2
xser_on_3 ser_run_b3 empty_b ser_on3 vdd vss drv_nand2
xser_on_b_3 ser_on3 ser_on_b3 vdd vss drv_inv
xg_ser_3 ser_on_b3 g_ser_3 vdd vss drv_inv
xgb_ser_3 ser_on3 gb_ser_3 vdd vss drv_inv
xg_bin_3 pe0 b3 g_bin_3 vdd vss drv_bootstrap
xgb_bin_3 pe0 gb_bin_3 vdd vss drv_inv2
xtout1_on_3 peb0 precharge_b tout1_on3 vdd vss drv_nand2
xtout1_off_3 tout1_on3 tout1_off3 vdd vss drv_inv
xg_tout1_3 tout1_off3 g_tout1_3 vdd vss drv_inv2
xgb_tout1_3 tout1_on3 gb_tout1_3 vdd vss drv_inv2
xtout2_on_b_3 pe2 g_bgnd_3 tout2_on_b3 vdd vss drv_nand2
xtout2_on_3 tout2_on_b3 tout2_on3 vdd vss drv_inv
xg_tout2_3 tout2_on_b3 g_tout2_3 vdd vss drv_inv2
xgb_tout2_3 tout2_on3 gb_tout2_3 vdd vss drv_inv2
xbgnd_high_3 mode pe3 bgnd_high_b3 vdd vss drv_nand2
xbgnd_on_3 peb1 peb2 bgnd_high_b3 bgnd_on3 vdd vss drv_nand3
xbgnd_on_b_3 bgnd_on3 bgnd_on_b3 vdd vss drv_inv
xg_bgnd_3 bgnd_on_b3 g_bgnd_3 vdd vss drv_inv

.ends switch_driver
