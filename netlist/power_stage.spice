* gamut-rail power stage: 24 switches and four 100 pF flying capacitors

* One row of eleven 30 um x 30 um MIM units, 20 pF. Five rows make one flying capacitor.
.subckt stage_mim_row top bottom
xunit0 top bottom sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit1 top bottom sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit2 top bottom sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit3 top bottom sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit4 top bottom sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit5 top bottom sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit6 top bottom sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit7 top bottom sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit8 top bottom sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit9 top bottom sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit10 top bottom sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends stage_mim_row

* 100 pF, top plate on c0, bottom plate (metal3) on c1
.subckt stage_flying_cap top bottom
xrow0 top bottom stage_mim_row
xrow1 top bottom stage_mim_row
xrow2 top bottom stage_mim_row
xrow3 top bottom stage_mim_row
xrow4 top bottom stage_mim_row
.ends stage_flying_cap

.subckt power_stage
+ vin vout1 vout2 vdd vss t0 t1 t2 t3 b0 b1 b2 b3 g_tin_0 gb_tin_0 g_tin_1 gb_tin_1 g_tin_2 gb_tin_2
+ g_tin_3 gb_tin_3 g_ser_0 gb_ser_0 g_ser_1 gb_ser_1 g_ser_2 gb_ser_2 g_ser_3 gb_ser_3 g_bin_0
+ gb_bin_0 g_bin_1 gb_bin_1 g_bin_2 gb_bin_2 g_bin_3 gb_bin_3 g_tout1_0 gb_tout1_0 g_tout1_1
+ gb_tout1_1 g_tout1_2 gb_tout1_2 g_tout1_3 gb_tout1_3 g_tout2_0 gb_tout2_0 g_tout2_1 gb_tout2_1
+ g_tout2_2 gb_tout2_2 g_tout2_3 gb_tout2_3 g_bgnd_0 g_bgnd_1 g_bgnd_2 g_bgnd_3

* flying capacitors
xcap0 t0 b0 stage_flying_cap
xcap1 t1 b1 stage_flying_cap
xcap2 t2 b2 stage_flying_cap
xcap3 t3 b3 stage_flying_cap

* tin
xn_tin_0 t0 g_tin_0 vin vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ bootstrapped gate near vin + 0.85 vdd: 3 um gives about 390 Ohm at ss_cold over 0.6 to 1 V
xp_tin_0 t0 gb_tin_0 vin vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ small, the bootstrapped nmos carries the whole vin range
xn_tin_1 t1 g_tin_1 vin vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp_tin_1 t1 gb_tin_1 vin vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_tin_2 t2 g_tin_2 vin vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp_tin_2 t2 gb_tin_2 vin vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_tin_3 t3 g_tin_3 vin vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp_tin_3 t3 gb_tin_3 vin vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ser
xn_ser_0 b0 g_ser_0 t2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ link sits near vin/2, where the nmos alone is strong
xp_ser_0 b0 gb_ser_0 t2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ token pmos, the nmos does the work at vin/2
xn_ser_1 b1 g_ser_1 t3 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_ser_1 b1 gb_ser_1 t3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_ser_2 b2 g_ser_2 t0 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_ser_2 b2 gb_ser_2 t0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_ser_3 b3 g_ser_3 t1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_ser_3 b3 gb_ser_3 t1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bin
xn_bin_0 b0 g_bin_0 vin vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ bootstrapped like tin, b_i up to vin
xp_bin_0 b0 gb_bin_0 vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ well on vin, so no body effect at vin; small beside the bootstrapped nmos
xn_bin_1 b1 g_bin_1 vin vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp_bin_1 b1 gb_bin_1 vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_bin_2 b2 g_bin_2 vin vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp_bin_2 b2 gb_bin_2 vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_bin_3 b3 g_bin_3 vin vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp_bin_3 b3 gb_bin_3 vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tout1
xn_tout1_0 t0 g_tout1_0 vout1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ vout1 sits near 1.1 V, the nmos helps only below 1 V
xp_tout1_0 t0 gb_tout1_0 vout1 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.6 ps=32.6  $ 16 um: at 1.05 V, ss_cold the pmos alone carries, about 27 uS/um in the switch bench
xn_tout1_1 t1 g_tout1_1 vout1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_tout1_1 t1 gb_tout1_1 vout1 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.6 ps=32.6
xn_tout1_2 t2 g_tout1_2 vout1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_tout1_2 t2 gb_tout1_2 vout1 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.6 ps=32.6
xn_tout1_3 t3 g_tout1_3 vout1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_tout1_3 t3 gb_tout1_3 vout1 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.6 ps=32.6

* tout2
xn_tout2_0 t0 g_tout2_0 vout2 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6  $ vout2 0.3 to 0.8 V is nmos territory
xp_tout2_0 t0 gb_tout2_0 vout2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ token pmos for the High-mode top of the range
xn_tout2_1 t1 g_tout2_1 vout2 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6
xp_tout2_1 t1 gb_tout2_1 vout2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_tout2_2 t2 g_tout2_2 vout2 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6
xp_tout2_2 t2 gb_tout2_2 vout2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_tout2_3 t3 g_tout2_3 vout2 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6
xp_tout2_3 t3 gb_tout2_3 vout2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bgnd
xn_bgnd_0 b0 g_bgnd_0 vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.6 ps=20.6  $ 10 um: its drop sets how far the bottom plate dips below ground while the capacitor feeds vout2
xn_bgnd_1 b1 g_bgnd_1 vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.6 ps=20.6
xn_bgnd_2 b2 g_bgnd_2 vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.6 ps=20.6
xn_bgnd_3 b3 g_bgnd_3 vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.6 ps=20.6

.ends power_stage
