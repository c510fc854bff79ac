clock_generator block bench: dead time, periods, power, clock gates, divider change
* Supply {vdd} through 1 Ohm; clk_in 8 MHz from a pulse source through 100 Ohm, 2 ns edges.
* Loads: 20 fF MIM on each ph, 10 fF MIM on clk_logic and strobe.
* The counter starts in state 00 (.ic on the two slave nodes), so that the enables can change
* shortly after a rising edge of clk_logic, as the logic does: clk_logic rises at
* 146 ns + k * 500 ns and the counter wraps (B falls) at 396 ns + k * 500 ns.
*
* Timeline (us):
*   0     - 0.65   enable low (reset), div_sel = 0; every ph must stay low
*   0.65           enable rises; en_s at 0.896, run three B periods later at 2.396, ph0 starts
*   2.896 - 4.896  four whole ring periods at div_sel = 0: dead time, periods, power, clock gap
*   5.15  - 6.15   sense_enable low: strobe must stop, clk_logic keeps running
*   7.15  - 7.65   logic_clock_enable low: clk_logic must stop low
*   8.65           div_sel -> 1 (/2), ph0 period 1 us
*   12.15          div_sel -> 2 (/4), ph0 period 2 us
*   17.15          div_sel -> 0 (/1)
*   18.2           enable falls: run must fall at once
*   the shortest ph high time over the whole run after enable catches any runt phase,
*   and the shortest clk_logic and strobe pulses any glitch of the clock gates.

.param tstop=18.4u
.csparam vsupply={vdd}
.csparam tstop={tstop}

Vsup vsup 0 {vdd}
Rsup vsup vdd 1

Vclk clks 0 pulse(0 {vdd} 20n 2n 2n 60.5n 125n)
Rclk clks clk_in 100

Ven ens 0 pwl(0 0 650n 0 651n {vdd} 18200n {vdd} 18201n 0)
Ren ens enable 1k
Vse ses 0 pwl(0 {vdd} 5150n {vdd} 5151n 0 6150n 0 6151n {vdd})
Rse ses sense_enable 1k
Vlce lces 0 pwl(0 {vdd} 7150n {vdd} 7151n 0 7650n 0 7651n {vdd})
Rlce lces logic_clock_enable 1k
Vds0 ds0s 0 pwl(0 0 8650n 0 8651n {vdd} 12150n {vdd} 12151n 0)
Rds0 ds0s div_sel0 1k
Vds1 ds1s 0 pwl(0 0 12150n 0 12151n {vdd} 17150n {vdd} 17151n 0)
Rds1 ds1s div_sel1 1k

XDUT clk_in div_sel1 div_sel0 enable logic_clock_enable sense_enable vdd 0
+ ph3 ph2 ph1 ph0 clk_logic strobe run clock_generator

XC0 ph0 0 sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
XC1 ph1 0 sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
XC2 ph2 0 sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
XC3 ph3 0 sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
XCL clk_logic 0 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCS strobe 0 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09

* counter in state 00, with its next edge at 21 ns
.ic v(xdut.xfa.s1)={vdd} v(xdut.xfb.s1)={vdd}

.option klu reltol=1e-4
.tran 5n {tstop} 0 1n

.control
save v(enable) v(run) v(ph0) v(ph1) v(ph2) v(ph3) v(clk_logic) v(strobe) v(xdut.pm) v(xdut.rm) v(xdut.ps) i(vsup)
let vh = vsupply / 2
let vv = vsupply
run

* ---- reset: every ph low while enable is low and until run rises at 2.396 us
meas tran r0 max v(ph0) from=200n to=2390n > /dev/null
meas tran r1 max v(ph1) from=200n to=2390n > /dev/null
meas tran r2 max v(ph2) from=200n to=2390n > /dev/null
meas tran r3 max v(ph3) from=200n to=2390n > /dev/null
let rr = vector(4)
let rr[0] = r0
let rr[1] = r1
let rr[2] = r2
let rr[3] = r3
let ph_reset_max_v = vecmax(rr)

* ---- div_sel = 0: dead time between consecutive phases over four ring periods
let dmin = 1
let dmax = 0
let c = 0
while c < 4
  let tc = 2896n + c * 500n
  meas tran f0 when v(ph0)=$&vh fall=1 td=$&tc > /dev/null
  meas tran g1 when v(ph1)=$&vh rise=1 td=$&f0 > /dev/null
  meas tran f1 when v(ph1)=$&vh fall=1 td=$&tc > /dev/null
  meas tran g2 when v(ph2)=$&vh rise=1 td=$&f1 > /dev/null
  meas tran f2 when v(ph2)=$&vh fall=1 td=$&tc > /dev/null
  meas tran g3 when v(ph3)=$&vh rise=1 td=$&f2 > /dev/null
  meas tran f3 when v(ph3)=$&vh fall=1 td=$&tc > /dev/null
  meas tran g0 when v(ph0)=$&vh rise=1 td=$&f3 > /dev/null
  let dd = vector(4)
  let dd[0] = g1 - f0
  let dd[1] = g2 - f1
  let dd[2] = g3 - f2
  let dd[3] = g0 - f3
  let m1 = vecmin(dd)
  let m2 = vecmax(dd)
  if m1 < dmin
    let dmin = m1
  end
  if m2 > dmax
    let dmax = m2
  end
  let c = c + 1
end
let dead_min_ns = dmin * 1e9
let dead_max_ns = dmax * 1e9

* ---- gap between the two internal clock phases at vdd/2, every input edge of the same window:
* ps rises only after pm and rm have fallen, pm and rm rise only after ps has fallen
let gmin = 1
let c = 0
while c < 16
  let tc = 2890n + c * 125n
  meas tran pmf when v(xdut.pm)=$&vh fall=1 td=$&tc > /dev/null
  meas tran rmf when v(xdut.rm)=$&vh fall=1 td=$&tc > /dev/null
  meas tran psr when v(xdut.ps)=$&vh rise=1 td=$&tc > /dev/null
  meas tran psf when v(xdut.ps)=$&vh fall=1 td=$&psr > /dev/null
  meas tran pmr when v(xdut.pm)=$&vh rise=1 td=$&psr > /dev/null
  meas tran rmr when v(xdut.rm)=$&vh rise=1 td=$&psr > /dev/null
  let gg = vector(4)
  let gg[0] = psr - pmf
  let gg[1] = psr - rmf
  let gg[2] = pmr - psf
  let gg[3] = rmr - psf
  if vecmin(gg) < gmin
    let gmin = vecmin(gg)
  end
  let c = c + 1
end
let clock_gap_ns = gmin * 1e9

* ---- periods and power over the same four ring periods (16 clk_in periods)
meas tran pa when v(ph0)=$&vh rise=1 td=2896n > /dev/null
meas tran pb when v(ph0)=$&vh rise=5 td=2896n > /dev/null
let phase_period_us = (pb - pa) / 4 * 1e6
meas tran la when v(clk_logic)=$&vh rise=1 td=2896n > /dev/null
meas tran lb when v(clk_logic)=$&vh rise=5 td=2896n > /dev/null
let clk_logic_period_us = (lb - la) / 4 * 1e6
meas tran iav avg i(vsup) from=2896n to=4896n > /dev/null
let pclk_uw = -iav * vv * 1e6

* ---- strobe gate: strobe runs, stops after sense_enable falls, resumes after it rises
meas tran s_on max v(strobe) from=4500n to=5000n > /dev/null
meas tran s_off max v(strobe) from=5450n to=6600n > /dev/null
meas tran s_again max v(strobe) from=6600n to=7000n > /dev/null
let strobe_off_max_v = s_off
let strobe_stops = (s_on gt vh) * (s_off lt 0.1 * vv) * (s_again gt vh)

* ---- logic clock gate: clk_logic stops low while logic_clock_enable is low
meas tran c_off max v(clk_logic) from=7450n to=8100n > /dev/null
meas tran c_again max v(clk_logic) from=8100n to=8500n > /dev/null
let clk_logic_off_max_v = c_off
let clk_logic_stops = (c_off lt 0.1 * vv) * (c_again gt vh)

* ---- ph0 period at div_sel = 1 and 2
meas tran qa when v(ph0)=$&vh rise=1 td=9400n > /dev/null
meas tran qb when v(ph0)=$&vh rise=3 td=9400n > /dev/null
let phase_period_div2_us = (qb - qa) / 2 * 1e6
meas tran wa when v(ph0)=$&vh rise=1 td=12900n > /dev/null
meas tran wb when v(ph0)=$&vh rise=3 td=12900n > /dev/null
let phase_period_div4_us = (wb - wa) / 2 * 1e6

* ---- run: rises three B periods after en_s, falls with enable
meas tran ten when v(enable)=$&vh rise=1 > /dev/null
meas tran trun when v(run)=$&vh rise=1 > /dev/null
let run_delay_us = (trun - ten) * 1e6
meas tran tenf when v(enable)=$&vh fall=1 > /dev/null
meas tran trunf when v(run)=$&vh fall=1 > /dev/null
let run_fall_ns = (trunf - tenf) * 1e9

* ---- whole run after enable, up to the enable fall, which cuts a phase short:
* shortest ph high time (a runt shows here) and overlap
let hmin = 1
let np = 0
foreach p ph0 ph1 ph2 ph3
  let t = 700n
  while t < 17500n
    meas tran tr when v($p)=$&vh rise=1 td=$&t > /dev/null
    if tr < t
      break
    end
    meas tran tf when v($p)=$&vh fall=1 td=$&tr > /dev/null
    if tf < tr
      break
    end
    if tf > 18150n
      break
    end
    let hh = tf - tr
    if hh < hmin
      let hmin = hh
    end
    let np = np + 1
    let t = tf
  end
end
let ph_min_high_ns = hmin * 1e9
* the same for the gated clocks: no glitch, whole pulses only
let hm = vector(2)
let k = 0
foreach p clk_logic strobe
  let hmin = 1
  let t = 100n
  while t < 17500n
    meas tran tr when v($p)=$&vh rise=1 td=$&t > /dev/null
    if tr < t
      break
    end
    meas tran tf when v($p)=$&vh fall=1 td=$&tr > /dev/null
    if tf < tr
      break
    end
    let hh = tf - tr
    if hh < hmin
      let hmin = hh
    end
    let t = tf
  end
  let hm[k] = hmin * 1e9
  let k = k + 1
end
let clk_logic_min_high_ns = hm[0]
let strobe_min_high_ns = hm[1]
let ph_pulses = np
let hi0 = v(ph0) gt vh
let hi1 = v(ph1) gt vh
let hi2 = v(ph2) gt vh
let hi3 = v(ph3) gt vh
let ovl = hi0 * hi1 + hi1 * hi2 + hi2 * hi3 + hi3 * hi0 + hi0 * hi2 + hi1 * hi3
meas tran ovt integ ovl from=200n to=$&tstop > /dev/null
let overlap_ns = ovt * 1e9

print run_delay_us
print run_fall_ns
print ph_reset_max_v
print dead_min_ns
print dead_max_ns
print clock_gap_ns
print phase_period_us
print pclk_uw
print clk_logic_period_us
print strobe_off_max_v
print strobe_stops
print clk_logic_off_max_v
print clk_logic_stops
print phase_period_div2_us
print phase_period_div4_us
print ph_min_high_ns
print clk_logic_min_high_ns
print strobe_min_high_ns
print ph_pulses
print overlap_ns
.endc

.end
