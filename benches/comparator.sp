comparator block bench: trip point, decision delay, energy, clear after the strobe stops

* Two copies of the comparator on their own supplies. Copy a sees a Vout1 ramp through the
* divider and gives the trip point. Copy b sees fixed 10 mV steps and gives delay, energy,
* the clear after its strobe stops and the current left with the clock stopped.

* supplies
vsupply_a supply_a 0 {vdd}
rsupply_a supply_a vdd_a 1
vsupply_b supply_b 0 {vdd}
rsupply_b supply_b vdd_b 1

* reference of copy a through the core's own network: 10 kOhm and three 30 um units, 5.5 pF
vref ref 0 0.6
rref ref vref 10k
xref_filter0 vref 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xref_filter1 vref 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xref_filter2 vref 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* trip point: Vout1 ramp at 2 mV/us, divider, comparator a
vramp ramp 0 pwl(0 1.015 2u 1.015 37u 1.085 45u 1.085)
rramp ramp vout1 1k
xdivider vout1 0 sense sense_divider
xlag vout1 0 sense_lag sense_divider
vstrobe_a strobe_source_a 0 pulse(0 {vdd} 0.25u 2n 2n 248n 500n 76)
rstrobe_a strobe_source_a strobe_a 100
xcomparator_a sense vref strobe_a vdd_a 0 above_a comparator
xload_a above_a 0 0 vdd_a vdd_a load_out_a sky130_fd_sc_hd__buf_1

* reference of copy b, the same network
rref_b ref vref_b 10k
xref_filter_b0 vref_b 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xref_filter_b1 vref_b 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xref_filter_b2 vref_b 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* steps of 10 mV either side of the reference, 40 strobes, last falling edge at 20 us
vstep step 0 pwl(0 0.61 5u 0.61 5.01u 0.59 10u 0.59 10.01u 0.61)
rstep step inp_b 10k
xstep_filter inp_b 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
vstrobe_b strobe_source_b 0 pulse(0 {vdd} 0.25u 2n 2n 248n 500n 40)
rstrobe_b strobe_source_b strobe_b 100
xcomparator_b inp_b vref_b strobe_b vdd_b 0 above_b comparator
xload_b above_b 0 0 vdd_b vdd_b load_out_b sky130_fd_sc_hd__buf_1

.option reltol=1e-4
.option klu
* The largest step is 1 ns. With 20 ns the set-reset latch could flip within a single step while
* both its inputs were idle, and at ss and 0 C the trip point came out up to 25 mV early.
.tran 2n 44u 0 1n
.save v(vout1) v(sense) v(sense_lag) v(above_a) v(strobe_b) v(above_b) i(vsupply_b)

.control
run
let vdd_value = @vsupply_b[dc]
let half = vdd_value / 2

* divider ratio from the unloaded copy, which also catches a false operating point of the poly resistors
meas tran vout1_start find v(vout1) at=1.9u
meas tran sense_start find v(sense) at=1.9u
meas tran lag_start find v(sense_lag) at=1.9u
let divider_ratio = lag_start / vout1_start
echo "divider_ratio = $&divider_ratio"

* first strobe that decides above
* above is read just before the next strobe edge, as the logic reads it, so a short glitch on
* above_a during a slow decision is not taken for a trip.
let strobe_index = 0
let trip_index = -1
while strobe_index < 76
  let sample_time = 0.25u + (strobe_index + 1) * 0.5u - 2n
  meas tran above_sample find v(above_a) at=$&sample_time > /dev/null
  if above_sample > half
    let trip_index = strobe_index
    break
  end
  let strobe_index = strobe_index + 1
end
if trip_index < 0
  echo Error: no strobe decided above, so the trip point is missing
end

* trip point, with the filter lag of the ramp taken out
let strobe_time = 0.25u + 1n + trip_index * 0.5u
meas tran vout1_trip find v(vout1) at=$&strobe_time
meas tran lag_trip find v(sense_lag) at=$&strobe_time
let trip = lag_trip / divider_ratio
let trip_mv = (trip - 1.05) * 1000
echo "trip_vout1_v = $&trip"
echo "trip_offset_mv = $&trip_mv"

* filter delay of the divider, from its lag behind the 2 mV/us ramp
let filter_delay_us = (vout1_trip - trip) / 2e-3
echo "filter_delay_us = $&filter_delay_us"

* decision delay at 10 mV, both directions
meas tran delay_fall trig v(strobe_b) val=$&half rise=11 targ v(above_b) val=$&half td=5.2u fall=1
meas tran delay_rise trig v(strobe_b) val=$&half rise=21 targ v(above_b) val=$&half td=10.2u rise=1
let delay_ns = max(delay_fall, delay_rise) * 1e9
echo "decision_delay_ns = $&delay_ns"

* energy per decision over 16 strobes with above steady
meas tran supply_current avg i(vsupply_b) from=12u to=20u
let energy_fj = -supply_current * vdd_value * 0.5u * 1e15
let power_uw = -supply_current * vdd_value * 1e6
echo "energy_per_decision_fj = $&energy_fj"
echo "power_2mhz_uw = $&power_uw"

* clear after the strobe stops at 20 us, then the current left
meas tran clear_time trig v(strobe_b) val=$&half fall=40 targ v(above_b) val=$&half td=20u fall=1
let clear_us = clear_time * 1e6
echo "clear_after_stop_us = $&clear_us"
meas tran above_after_stop_v find v(above_b) at=43.5u
meas tran stopped_current avg i(vsupply_b) from=35u to=43u
let stopped_na = -stopped_current * 1e9
echo "stopped_current_na = $&stopped_na"
.endc

.end
