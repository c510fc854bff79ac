* gamut-rail analog core: every block but the calibration logic

.include wire_loads.spice

* 20 pF row of 30 um MIM units; ten rows make a 200 pF rail capacitor
.subckt core_mim_row top bottom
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
.ends core_mim_row

.subckt core_rail_cap top bottom
xrow0 top bottom core_mim_row
xrow1 top bottom core_mim_row
xrow2 top bottom core_mim_row
xrow3 top bottom core_mim_row
xrow4 top bottom core_mim_row
xrow5 top bottom core_mim_row
xrow6 top bottom core_mim_row
xrow7 top bottom core_mim_row
xrow8 top bottom core_mim_row
xrow9 top bottom core_mim_row
.ends core_rail_cap

.subckt gamut_rail_core vin vout1 vout2 vdd vdd_clock vdd_driver vss clk_in enable vref mode div_sel1 div_sel0 sense_enable logic_clock_enable above clk_logic

xclock clk_in div_sel1 div_sel0 enable logic_clock_enable sense_enable vdd_clock vss ph3 ph2 ph1 ph0
+ clk_logic strobe run clock_generator

xdriver
+ ph3 ph2 ph1 ph0 mode run vin t0 t1 t2 t3 b0 b1 b2 b3 vdd_driver vss g_tin_0 gb_tin_0 g_tin_1 gb_tin_1
+ g_tin_2 gb_tin_2 g_tin_3 gb_tin_3 g_ser_0 gb_ser_0 g_ser_1 gb_ser_1 g_ser_2 gb_ser_2 g_ser_3 gb_ser_3 g_bin_0
+ gb_bin_0 g_bin_1 gb_bin_1 g_bin_2 gb_bin_2 g_bin_3 gb_bin_3 g_tout1_0 gb_tout1_0 g_tout1_1
+ gb_tout1_1 g_tout1_2 gb_tout1_2 g_tout1_3 gb_tout1_3 g_tout2_0 gb_tout2_0 g_tout2_1 gb_tout2_1
+ g_tout2_2 gb_tout2_2 g_tout2_3 gb_tout2_3 g_bgnd_0 g_bgnd_1 g_bgnd_2 g_bgnd_3 switch_driver

xstage
+ vin vout1 vout2 vdd_driver vss t0 t1 t2 t3 b0 b1 b2 b3 g_tin_0 gb_tin_0 g_tin_1 gb_tin_1 g_tin_2
+ gb_tin_2 g_tin_3 gb_tin_3 g_ser_0 gb_ser_0 g_ser_1 gb_ser_1 g_ser_2 gb_ser_2 g_ser_3 gb_ser_3
+ g_bin_0 gb_bin_0 g_bin_1 gb_bin_1 g_bin_2 gb_bin_2 g_bin_3 gb_bin_3 g_tout1_0 gb_tout1_0 g_tout1_1
+ gb_tout1_1 g_tout1_2 gb_tout1_2 g_tout1_3 gb_tout1_3 g_tout2_0 gb_tout2_0 g_tout2_1 gb_tout2_1
+ g_tout2_2 gb_tout2_2 g_tout2_3 gb_tout2_3 g_bgnd_0 g_bgnd_1 g_bgnd_2 g_bgnd_3 power_stage

xdivider vout1 vss sense sense_divider
xcomparator sense vref strobe vdd vss above comparator

* rail capacitors
xcin vin vss core_rail_cap
xcout1 vout1 vss core_rail_cap
xcout2 vout2 vss core_rail_cap

* reference filter, 5.5 pF behind the 10 kOhm source
xvref0 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xvref1 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xvref2 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

xloads
+ t0 t1 t2 t3 b0 b1 b2 b3 ph3 ph2 ph1 ph0 g_tin_0 gb_tin_0 g_tin_1 gb_tin_1 g_tin_2 gb_tin_2 g_tin_3
+ gb_tin_3 g_ser_0 gb_ser_0 g_ser_1 gb_ser_1 g_ser_2 gb_ser_2 g_ser_3 gb_ser_3 g_bin_0 gb_bin_0
+ g_bin_1 gb_bin_1 g_bin_2 gb_bin_2 g_bin_3 gb_bin_3 g_tout1_0 gb_tout1_0 g_tout1_1 gb_tout1_1
+ g_tout1_2 gb_tout1_2 g_tout1_3 gb_tout1_3 g_tout2_0 gb_tout2_0 g_tout2_1 gb_tout2_1 g_tout2_2
+ gb_tout2_2 g_tout2_3 gb_tout2_3 g_bgnd_0 g_bgnd_1 g_bgnd_2 g_bgnd_3 vss wire_loads

.ends gamut_rail_core
