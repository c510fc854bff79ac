* gamut-rail passives: flying capacitors, plate parasitics, rail capacitors and the sense divider

.include ../netlist/gamut_rail_core.spice

.param vdd=1.8

* every switch held off
vsupply vdd 0 {vdd}
vg_tin_0 g_tin_0 0 0
vgb_tin_0 gb_tin_0 0 {vdd}
vg_tin_1 g_tin_1 0 0
vgb_tin_1 gb_tin_1 0 {vdd}
vg_tin_2 g_tin_2 0 0
vgb_tin_2 gb_tin_2 0 {vdd}
vg_tin_3 g_tin_3 0 0
vgb_tin_3 gb_tin_3 0 {vdd}
vg_ser_0 g_ser_0 0 0
vgb_ser_0 gb_ser_0 0 {vdd}
vg_ser_1 g_ser_1 0 0
vgb_ser_1 gb_ser_1 0 {vdd}
vg_ser_2 g_ser_2 0 0
vgb_ser_2 gb_ser_2 0 {vdd}
vg_ser_3 g_ser_3 0 0
vgb_ser_3 gb_ser_3 0 {vdd}
vg_bin_0 g_bin_0 0 0
vgb_bin_0 gb_bin_0 0 {vdd}
vg_bin_1 g_bin_1 0 0
vgb_bin_1 gb_bin_1 0 {vdd}
vg_bin_2 g_bin_2 0 0
vgb_bin_2 gb_bin_2 0 {vdd}
vg_bin_3 g_bin_3 0 0
vgb_bin_3 gb_bin_3 0 {vdd}
vg_tout1_0 g_tout1_0 0 0
vgb_tout1_0 gb_tout1_0 0 {vdd}
vg_tout1_1 g_tout1_1 0 0
vgb_tout1_1 gb_tout1_1 0 {vdd}
vg_tout1_2 g_tout1_2 0 0
vgb_tout1_2 gb_tout1_2 0 {vdd}
vg_tout1_3 g_tout1_3 0 0
vgb_tout1_3 gb_tout1_3 0 {vdd}
vg_tout2_0 g_tout2_0 0 0
vgb_tout2_0 gb_tout2_0 0 {vdd}
vg_tout2_1 g_tout2_1 0 0
vgb_tout2_1 gb_tout2_1 0 {vdd}
vg_tout2_2 g_tout2_2 0 0
vgb_tout2_2 gb_tout2_2 0 {vdd}
vg_tout2_3 g_tout2_3 0 0
vgb_tout2_3 gb_tout2_3 0 {vdd}
vg_bgnd_0 g_bgnd_0 0 0
vg_bgnd_1 g_bgnd_1 0 0
vg_bgnd_2 g_bgnd_2 0 0
vg_bgnd_3 g_bgnd_3 0 0

* plates and rails held at their usual levels; one source at a time carries the AC drive
vvin vin 0 dc 0.8
vt0 t0 0 dc 0.8 ac 0
vt1 t1 0 dc 0.8 ac 0
vt2 t2 0 dc 0.8 ac 0
vt3 t3 0 dc 0.8 ac 0
vb0 b0 0 dc 0.4 ac 0
vb1 b1 0 dc 0.4 ac 0
vb2 b2 0 dc 0.4 ac 0
vb3 b3 0 dc 0.4 ac 0
vvout1 vout1 0 dc 1.15 ac 0
vvout2 vout2 0 dc 0.4 ac 0
vrail rail 0 dc 1.15 ac 0

xstage vin vout1 vout2 vdd 0 t0 t1 t2 t3 b0 b1 b2 b3
+ g_tin_0 gb_tin_0 g_tin_1 gb_tin_1 g_tin_2 gb_tin_2 g_tin_3 gb_tin_3 g_ser_0 gb_ser_0 g_ser_1
+ gb_ser_1 g_ser_2 gb_ser_2 g_ser_3 gb_ser_3 g_bin_0 gb_bin_0 g_bin_1 gb_bin_1 g_bin_2 gb_bin_2
+ g_bin_3 gb_bin_3 g_tout1_0 gb_tout1_0 g_tout1_1 gb_tout1_1 g_tout1_2 gb_tout1_2 g_tout1_3
+ gb_tout1_3 g_tout2_0 gb_tout2_0 g_tout2_1 gb_tout2_1 g_tout2_2 gb_tout2_2 g_tout2_3 gb_tout2_3
+ g_bgnd_0 g_bgnd_1 g_bgnd_2 g_bgnd_3
+ power_stage
xrail rail 0 core_rail_cap

* divider on its own source, for its resistance
vdivider divider_top 0 dc 1.15
xdivider divider_top 0 divider_tap sense_divider

* C from the imaginary part of each source's current at 1 MHz. A plate's parasitic is its own
* capacitance less the flying capacitor, with every other node counted as ground.
.control
set noaskquit
let omega = 2*pi*1e6
alter @vt0[acmag] = 1
ac lin 1 1meg 1meg
let top = -imag(i(vt0))/omega
let flying = imag(i(vb0))/omega
let flying_f = flying
let top_f = top - flying
echo "flying_f_0 = $&flying_f"
echo "top_f_0 = $&top_f"
destroy all
alter @vt0[acmag] = 0
alter @vb0[acmag] = 1
ac lin 1 1meg 1meg
let bottom = -imag(i(vb0))/omega
let flying = imag(i(vt0))/omega
let bottom_f = bottom - flying
echo "bottom_f_0 = $&bottom_f"
destroy all
alter @vb0[acmag] = 0

alter @vt1[acmag] = 1
ac lin 1 1meg 1meg
let top = -imag(i(vt1))/omega
let flying = imag(i(vb1))/omega
let flying_f = flying
let top_f = top - flying
echo "flying_f_1 = $&flying_f"
echo "top_f_1 = $&top_f"
destroy all
alter @vt1[acmag] = 0
alter @vb1[acmag] = 1
ac lin 1 1meg 1meg
let bottom = -imag(i(vb1))/omega
let flying = imag(i(vt1))/omega
let bottom_f = bottom - flying
echo "bottom_f_1 = $&bottom_f"
destroy all
alter @vb1[acmag] = 0

alter @vt2[acmag] = 1
ac lin 1 1meg 1meg
let top = -imag(i(vt2))/omega
let flying = imag(i(vb2))/omega
let flying_f = flying
let top_f = top - flying
echo "flying_f_2 = $&flying_f"
echo "top_f_2 = $&top_f"
destroy all
alter @vt2[acmag] = 0
alter @vb2[acmag] = 1
ac lin 1 1meg 1meg
let bottom = -imag(i(vb2))/omega
let flying = imag(i(vt2))/omega
let bottom_f = bottom - flying
echo "bottom_f_2 = $&bottom_f"
destroy all
alter @vb2[acmag] = 0

alter @vt3[acmag] = 1
ac lin 1 1meg 1meg
let top = -imag(i(vt3))/omega
let flying = imag(i(vb3))/omega
let flying_f = flying
let top_f = top - flying
echo "flying_f_3 = $&flying_f"
echo "top_f_3 = $&top_f"
destroy all
alter @vt3[acmag] = 0
alter @vb3[acmag] = 1
ac lin 1 1meg 1meg
let bottom = -imag(i(vb3))/omega
let flying = imag(i(vt3))/omega
let bottom_f = bottom - flying
echo "bottom_f_3 = $&bottom_f"
destroy all
alter @vb3[acmag] = 0
alter @vvout1[acmag] = 1
alter @vvout2[acmag] = 1
alter @vrail[acmag] = 1
ac lin 1 1meg 1meg
let out1 = -imag(i(vvout1))/omega
let out2 = -imag(i(vvout2))/omega
let rail = -imag(i(vrail))/omega
let output1_f = out1 + rail
let output2_f = out2 + rail
echo "output1_f = $&output1_f"
echo "output2_f = $&output2_f"
destroy all

* The poly can settle on a false operating point of hundreds of volts, so the tap is printed too.
op
let divider_ohm = 1.15/abs(i(vdivider))
let divider_tap_v = v(divider_tap)
echo "divider_ohm = $&divider_ohm"
echo "divider_tap_v = $&divider_tap_v"
quit
.endc

.end
