comparator trip point on Vout1, divider and comparator

* supply
vsupply supply 0 {vdd}
rsupply supply vdd 1

* Vout1 ramp, 2 mV/us so that each 2 MHz decision sees 1 mV more
vramp ramp 0 pwl(0 1.015 2u 1.015 37u 1.085 45u 1.085)
rramp ramp vout1 1k

* divider under test
xdivider vout1 0 sense sense_divider

* A second divider on the same ramp gives the filter lag, which the figure subtracts.
xlag vout1 0 sense_lag sense_divider

* reference through the core's own network: 10 kOhm and three 30 um units, 5.5 pF
vref ref 0 0.6
rref ref vref 10k
xref_filter0 vref 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xref_filter1 vref 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xref_filter2 vref 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* strobe, 76 pulses, last falling edge at 38 us
vstrobe strobe_source 0 pulse(0 {vdd} 0.25u 2n 2n 248n 500n 76)
rstrobe strobe_source strobe 100

* comparator and its load
xcomparator sense vref strobe vdd 0 above comparator
xload above 0 0 vdd vdd load_out sky130_fd_sc_hd__buf_1

* The default reltol resolves the latch's small start-up imbalance so poorly that single
* decisions came out wrong by tens of mV, so the bench tightens it.
* Device bypass moved the sigma of the 40 samples from 6.487 to 6.434 mV (doc/simulation.md).
.option reltol=1e-4 bypass=1
.option klu
.tran 2n 44u 0 20n
.save v(vout1) v(sense_lag) v(above)

.control
run
let half = @vsupply[dc] / 2

* filter lag from the flat start
meas tran vout1_start find v(vout1) at=1.9u
meas tran lag_start find v(sense_lag) at=1.9u
let ratio = lag_start / vout1_start

* first strobe that decides above
* above is read just before the next strobe edge, as the logic reads it, so a short glitch on
* above during a slow decision is not taken for a trip.
let strobe_index = 0
let trip_index = -1
while strobe_index < 76
  let sample_time = 0.25u + (strobe_index + 1) * 0.5u - 2n
  meas tran above_sample find v(above) at=$&sample_time > /dev/null
  if above_sample > half
    let trip_index = strobe_index
    break
  end
  let strobe_index = strobe_index + 1
end
if trip_index < 0
  echo Error: no strobe decided above, so the trip point is missing
end
let strobe_time = 0.25u + 1n + trip_index * 0.5u
meas tran vout1_trip find v(vout1) at=$&strobe_time
meas tran lag_trip find v(sense_lag) at=$&strobe_time
let lag = vout1_trip - lag_trip / ratio
let offset = (vout1_trip - lag - 1.05) * 1000
echo "vout1_offset_mv = $&offset"
let lag_mv = lag * 1000
echo "filter_lag_mv = $&lag_mv"

* clear after the strobe stops
meas tran above_after_stop_v find v(above) at=43.5u
.endc

.end
