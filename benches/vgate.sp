* gamut-rail vgate bench: gate rail from an empty reservoir, then the bgnd and ser load at 2 MHz

* signoff supplies only the cells that a deck instantiates, and this deck instantiates the rail
* alone, so it takes drv_vgate from the driver's file
.include ../netlist/switch_driver.spice

.param vdd=1.8

* supply ramp over 10 us; the operating point sees the dc level for the idle figure
vsupply vdd 0 dc {vdd} pwl(0 0 10u {vdd})

xrail vgate vdd 0 drv_vgate

* last stage on vgate, from vdd-level logic, into one bgnd switch gate
.subckt bgnd_load in gate vgate vdd vss
xlogic_n mid in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlogic_p mid in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlast_n gate mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlast_p gate mid vgate vgate sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswitch 0 gate 0 vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
.ends bgnd_load

* the same stage into one ser PMOS gate, whose off level is vgate
.subckt ser_load in gate vgate vdd vss
xlogic_n mid in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlogic_p mid in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlast_n gate mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlast_p gate mid vgate vgate sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xswitch 0 gate 0 vss sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends ser_load

* Load from 10 us on, 2 MHz. Each bgnd gate rises twice a cycle, 250 ns apart, and the four are
* staggered by 125 ns, so two bgnd edges and one ser edge land together every 125 ns. That is
* the worst case for droop, and droop_mv is read per such event.
vbgnd0 bgnd_in0 0 dc 0 pulse(0 {vdd} 10u 1n 1n 118n 250n)
vbgnd1 bgnd_in1 0 dc 0 pulse(0 {vdd} 10.125u 1n 1n 118n 250n)
vbgnd2 bgnd_in2 0 dc 0 pulse(0 {vdd} 10u 1n 1n 118n 250n)
vbgnd3 bgnd_in3 0 dc 0 pulse(0 {vdd} 10.125u 1n 1n 118n 250n)
xbgnd0 bgnd_in0 bgnd0 vgate vdd 0 bgnd_load
xbgnd1 bgnd_in1 bgnd1 vgate vdd 0 bgnd_load
xbgnd2 bgnd_in2 bgnd2 vgate vdd 0 bgnd_load
xbgnd3 bgnd_in3 bgnd3 vgate vdd 0 bgnd_load

vser0 ser_in0 0 dc 0 pulse(0 {vdd} 10u 1n 1n 248n 500n)
vser1 ser_in1 0 dc 0 pulse(0 {vdd} 10.125u 1n 1n 248n 500n)
vser2 ser_in2 0 dc 0 pulse(0 {vdd} 10.25u 1n 1n 248n 500n)
vser3 ser_in3 0 dc 0 pulse(0 {vdd} 10.375u 1n 1n 248n 500n)
xser0 ser_in0 ser0 vgate vdd 0 ser_load
xser1 ser_in1 ser1 vgate vdd 0 ser_load
xser2 ser_in2 ser2 vgate vdd 0 ser_load
xser3 ser_in3 ser3 vgate vdd 0 ser_load

* margin for the rest of the driver, 2 uA for 1 ns each cycle
iother vgate 0 dc 0 pulse(0 2u 10u 0.1n 0.1n 1n 500n)

.option reltol=1e-4
.csparam supply={vdd}

.control
set noaskquit

* idle: vdd held at its level, no switching, every bgnd low
alter @vsupply[pwl] = [ 0 $&supply 1u $&supply ]
op
let level = v(vgate)
set idle_level = $&level
alter @vsupply[pwl] = [ 0 0 10u $&supply ]

* start-up from vgate at 0, then 20 cycles of load
tran 0.1n 20u 0 1n
let vdd_final = v(vdd)[length(v(vdd)) - 1]
let vdd_90 = 0.9*vdd_final
meas tran vdd_up when v(vdd)=$&vdd_90 rise=1 > /dev/null
meas tran vgate_v avg v(vgate) from=18u to=20u > /dev/null
let off_band = abs(v(vgate) - vgate_v) gt 0.02
let last_off = vecmax(off_band*time)
let vgate_settle_us = 1e6*(last_off - vdd_up)

* headroom while switching, and at idle
let headroom = v(vdd) - v(vgate) + 10*(time lt 10u)
let vdd_minus_vgate_v = vecmin(headroom)
let vgate_idle_v = $idle_level
let idle_headroom = $&supply - vgate_idle_v
if idle_headroom < vdd_minus_vgate_v
  let vdd_minus_vgate_v = idle_headroom
end

* droop at each event, from the level at its edges to the lowest within 60 ns
let droop_mv = 0
let event = 0
while event < 79
  let start = 10u + event*125n
  let stop = start + 60n
  meas tran before find v(vgate) at=$&start > /dev/null
  meas tran lowest min v(vgate) from=$&start to=$&stop > /dev/null
  let droop = 1000*(before - lowest)
  if droop > droop_mv
    let droop_mv = droop
  end
  let event = event + 1
end

print vgate_settle_us vgate_v vgate_idle_v vdd_minus_vgate_v droop_mv
.endc

.end
