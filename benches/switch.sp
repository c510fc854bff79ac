* gamut-rail switch bench: on-resistance of every power-stage switch, driven by its own driver

.param vdd=1.8

vsupply vdd 0 {vdd}
rsupply vdd vdd_core 1

* phase and mode select, 0 or 1, scaled to the supply
vsel0 sel0 0 dc 0
vsel1 sel1 0 dc 0
vsel2 sel2 0 dc 0
vsel3 sel3 0 dc 0
vselmode selmode 0 dc 0
eph0 ph0_src 0 sel0 0 {vdd}
eph1 ph1_src 0 sel1 0 {vdd}
eph2 ph2_src 0 sel2 0 {vdd}
eph3 ph3_src 0 sel3 0 {vdd}
emode mode_src 0 selmode 0 {vdd}
rph0 ph0_src ph0 100
rph1 ph1_src ph1 100
rph2 ph2_src ph2 100
rph3 ph3_src ph3 100
rmode mode_src mode 100
venable enable 0 {vdd}

* every stage node sits on vcommon; the node under test is lifted by 10 mV
vcommon common 0 dc 0.8
vvin vin common dc 0
vvout1 vout1 common dc 0
vvout2 vout2 common dc 0
vt0 t0 common dc 0
vt1 t1 common dc 0
vt2 t2 common dc 0
vt3 t3 common dc 0
vb0 b0 common dc 0
vb1 b1 common dc 0
vb2 b2 common dc 0
vb3 b3 common dc 0

xdriver ph3 ph2 ph1 ph0 mode enable vdd_core 0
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

.control
set noaskquit
* tin_0: phase 0, t0 lifted by 10 mV
alter vsel0 dc=1
alter vt0 dc=0.01
dc vcommon 0.6 1.0 0.01
let r_tin_0 = 0.01 / abs(i(vt0))
let worst = vecmax(r_tin_0)
set worst_tin_0 = $&worst
alter vt0 dc=0
alter vsel0 dc=0
* tin_1: phase 1, t1 lifted by 10 mV
alter vsel1 dc=1
alter vt1 dc=0.01
dc vcommon 0.6 1.0 0.01
let r_tin_1 = 0.01 / abs(i(vt1))
let worst = vecmax(r_tin_1)
set worst_tin_1 = $&worst
alter vt1 dc=0
alter vsel1 dc=0
* tin_2: phase 2, t2 lifted by 10 mV
alter vsel2 dc=1
alter vt2 dc=0.01
dc vcommon 0.6 1.0 0.01
let r_tin_2 = 0.01 / abs(i(vt2))
let worst = vecmax(r_tin_2)
set worst_tin_2 = $&worst
alter vt2 dc=0
alter vsel2 dc=0
* tin_3: phase 3, t3 lifted by 10 mV
alter vsel3 dc=1
alter vt3 dc=0.01
dc vcommon 0.6 1.0 0.01
let r_tin_3 = 0.01 / abs(i(vt3))
let worst = vecmax(r_tin_3)
set worst_tin_3 = $&worst
alter vt3 dc=0
alter vsel3 dc=0
let each_tin = vector(4)
let each_tin[0] = $worst_tin_0
let each_tin[1] = $worst_tin_1
let each_tin[2] = $worst_tin_2
let each_tin[3] = $worst_tin_3
let tin_worst_ohm = vecmax(each_tin)
print tin_worst_ohm
set tin_worst = $&tin_worst_ohm

* ser_0: phase 0, b0 lifted by 10 mV
alter vsel0 dc=1
alter vb0 dc=0.01
dc vcommon 0.3 0.5 0.01
let r_ser_0 = 0.01 / abs(i(vb0))
let worst = vecmax(r_ser_0)
set worst_ser_0 = $&worst
alter vb0 dc=0
alter vsel0 dc=0
* ser_1: phase 1, b1 lifted by 10 mV
alter vsel1 dc=1
alter vb1 dc=0.01
dc vcommon 0.3 0.5 0.01
let r_ser_1 = 0.01 / abs(i(vb1))
let worst = vecmax(r_ser_1)
set worst_ser_1 = $&worst
alter vb1 dc=0
alter vsel1 dc=0
* ser_2: phase 2, b2 lifted by 10 mV
alter vsel2 dc=1
alter vb2 dc=0.01
dc vcommon 0.3 0.5 0.01
let r_ser_2 = 0.01 / abs(i(vb2))
let worst = vecmax(r_ser_2)
set worst_ser_2 = $&worst
alter vb2 dc=0
alter vsel2 dc=0
* ser_3: phase 3, b3 lifted by 10 mV
alter vsel3 dc=1
alter vb3 dc=0.01
dc vcommon 0.3 0.5 0.01
let r_ser_3 = 0.01 / abs(i(vb3))
let worst = vecmax(r_ser_3)
set worst_ser_3 = $&worst
alter vb3 dc=0
alter vsel3 dc=0
let each_ser = vector(4)
let each_ser[0] = $worst_ser_0
let each_ser[1] = $worst_ser_1
let each_ser[2] = $worst_ser_2
let each_ser[3] = $worst_ser_3
let ser_worst_ohm = vecmax(each_ser)
print ser_worst_ohm
set ser_worst = $&ser_worst_ohm

* bin_0: phase 1, b0 lifted by 10 mV
alter vsel1 dc=1
alter vb0 dc=0.01
dc vcommon 0.6 1.0 0.01
let r_bin_0 = 0.01 / abs(i(vb0))
let worst = vecmax(r_bin_0)
set worst_bin_0 = $&worst
alter vb0 dc=0
alter vsel1 dc=0
* bin_1: phase 2, b1 lifted by 10 mV
alter vsel2 dc=1
alter vb1 dc=0.01
dc vcommon 0.6 1.0 0.01
let r_bin_1 = 0.01 / abs(i(vb1))
let worst = vecmax(r_bin_1)
set worst_bin_1 = $&worst
alter vb1 dc=0
alter vsel2 dc=0
* bin_2: phase 3, b2 lifted by 10 mV
alter vsel3 dc=1
alter vb2 dc=0.01
dc vcommon 0.6 1.0 0.01
let r_bin_2 = 0.01 / abs(i(vb2))
let worst = vecmax(r_bin_2)
set worst_bin_2 = $&worst
alter vb2 dc=0
alter vsel3 dc=0
* bin_3: phase 0, b3 lifted by 10 mV
alter vsel0 dc=1
alter vb3 dc=0.01
dc vcommon 0.6 1.0 0.01
let r_bin_3 = 0.01 / abs(i(vb3))
let worst = vecmax(r_bin_3)
set worst_bin_3 = $&worst
alter vb3 dc=0
alter vsel0 dc=0
let each_bin = vector(4)
let each_bin[0] = $worst_bin_0
let each_bin[1] = $worst_bin_1
let each_bin[2] = $worst_bin_2
let each_bin[3] = $worst_bin_3
let bin_worst_ohm = vecmax(each_bin)
print bin_worst_ohm
set bin_worst = $&bin_worst_ohm

* tout1_0: phase 1, t0 lifted by 10 mV
alter vsel1 dc=1
alter vt0 dc=0.01
dc vcommon 1.05 1.6 0.01
let r_tout1_0 = 0.01 / abs(i(vt0))
let worst = vecmax(r_tout1_0)
set worst_tout1_0 = $&worst
alter vt0 dc=0
alter vsel1 dc=0
* tout1_1: phase 2, t1 lifted by 10 mV
alter vsel2 dc=1
alter vt1 dc=0.01
dc vcommon 1.05 1.6 0.01
let r_tout1_1 = 0.01 / abs(i(vt1))
let worst = vecmax(r_tout1_1)
set worst_tout1_1 = $&worst
alter vt1 dc=0
alter vsel2 dc=0
* tout1_2: phase 3, t2 lifted by 10 mV
alter vsel3 dc=1
alter vt2 dc=0.01
dc vcommon 1.05 1.6 0.01
let r_tout1_2 = 0.01 / abs(i(vt2))
let worst = vecmax(r_tout1_2)
set worst_tout1_2 = $&worst
alter vt2 dc=0
alter vsel3 dc=0
* tout1_3: phase 0, t3 lifted by 10 mV
alter vsel0 dc=1
alter vt3 dc=0.01
dc vcommon 1.05 1.6 0.01
let r_tout1_3 = 0.01 / abs(i(vt3))
let worst = vecmax(r_tout1_3)
set worst_tout1_3 = $&worst
alter vt3 dc=0
alter vsel0 dc=0
let each_tout1 = vector(4)
let each_tout1[0] = $worst_tout1_0
let each_tout1[1] = $worst_tout1_1
let each_tout1[2] = $worst_tout1_2
let each_tout1[3] = $worst_tout1_3
let tout1_worst_ohm = vecmax(each_tout1)
print tout1_worst_ohm
set tout1_worst = $&tout1_worst_ohm

* tout2_0: phase 3, t0 lifted by 10 mV
alter vsel3 dc=1
alter vt0 dc=0.01
dc vcommon 0.25 0.8 0.01
let r_tout2_0 = 0.01 / abs(i(vt0))
let worst = vecmax(r_tout2_0)
set worst_tout2_0 = $&worst
alter vt0 dc=0
alter vsel3 dc=0
* tout2_1: phase 0, t1 lifted by 10 mV
alter vsel0 dc=1
alter vt1 dc=0.01
dc vcommon 0.25 0.8 0.01
let r_tout2_1 = 0.01 / abs(i(vt1))
let worst = vecmax(r_tout2_1)
set worst_tout2_1 = $&worst
alter vt1 dc=0
alter vsel0 dc=0
* tout2_2: phase 1, t2 lifted by 10 mV
alter vsel1 dc=1
alter vt2 dc=0.01
dc vcommon 0.25 0.8 0.01
let r_tout2_2 = 0.01 / abs(i(vt2))
let worst = vecmax(r_tout2_2)
set worst_tout2_2 = $&worst
alter vt2 dc=0
alter vsel1 dc=0
* tout2_3: phase 2, t3 lifted by 10 mV
alter vsel2 dc=1
alter vt3 dc=0.01
dc vcommon 0.25 0.8 0.01
let r_tout2_3 = 0.01 / abs(i(vt3))
let worst = vecmax(r_tout2_3)
set worst_tout2_3 = $&worst
alter vt3 dc=0
alter vsel2 dc=0
let each_tout2 = vector(4)
let each_tout2[0] = $worst_tout2_0
let each_tout2[1] = $worst_tout2_1
let each_tout2[2] = $worst_tout2_2
let each_tout2[3] = $worst_tout2_3
let tout2_worst_ohm = vecmax(each_tout2)
print tout2_worst_ohm
set tout2_worst = $&tout2_worst_ohm

* bgnd_0: phase 2, b0 lifted by 10 mV
alter vsel2 dc=1
alter vb0 dc=0.01
dc vcommon 0.0 0.1 0.01
let r_bgnd_0 = 0.01 / abs(i(vb0))
let worst = vecmax(r_bgnd_0)
set worst_bgnd_0 = $&worst
alter vb0 dc=0
alter vsel2 dc=0
* bgnd_1: phase 3, b1 lifted by 10 mV
alter vsel3 dc=1
alter vb1 dc=0.01
dc vcommon 0.0 0.1 0.01
let r_bgnd_1 = 0.01 / abs(i(vb1))
let worst = vecmax(r_bgnd_1)
set worst_bgnd_1 = $&worst
alter vb1 dc=0
alter vsel3 dc=0
* bgnd_2: phase 0, b2 lifted by 10 mV
alter vsel0 dc=1
alter vb2 dc=0.01
dc vcommon 0.0 0.1 0.01
let r_bgnd_2 = 0.01 / abs(i(vb2))
let worst = vecmax(r_bgnd_2)
set worst_bgnd_2 = $&worst
alter vb2 dc=0
alter vsel0 dc=0
* bgnd_3: phase 1, b3 lifted by 10 mV
alter vsel1 dc=1
alter vb3 dc=0.01
dc vcommon 0.0 0.1 0.01
let r_bgnd_3 = 0.01 / abs(i(vb3))
let worst = vecmax(r_bgnd_3)
set worst_bgnd_3 = $&worst
alter vb3 dc=0
alter vsel1 dc=0
let each_bgnd = vector(4)
let each_bgnd[0] = $worst_bgnd_0
let each_bgnd[1] = $worst_bgnd_1
let each_bgnd[2] = $worst_bgnd_2
let each_bgnd[3] = $worst_bgnd_3
let bgnd_worst_ohm = vecmax(each_bgnd)
print bgnd_worst_ohm
set bgnd_worst = $&bgnd_worst_ohm
let every = vector(6)
let every[0] = $tin_worst
let every[1] = $ser_worst
let every[2] = $bin_worst
let every[3] = $tout1_worst
let every[4] = $tout2_worst
let every[5] = $bgnd_worst
let worst_ohm = vecmax(every)
print worst_ohm
.endc

.end
