comparator noise estimate: comparator and sense divider, input-referred on Vout1, from .noise

* An estimate only, because ngspice has no periodic noise analysis and its devices are silent in
* transient. Copy a gives the integration window, and copy b is linearised inside it for .noise.

* supply
vsupply vdd 0 {vdd}

* copy a: Vout1 at the nominal trip point, one strobe
vvout1_a vout1_a 0 1.05
xdivider_a vout1_a 0 sense_a sense_divider
vref_a ref_a 0 0.6
rref_a ref_a vref_a 10k
xref_filter_a0 vref_a 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xref_filter_a1 vref_a 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xref_filter_a2 vref_a 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
vstrobe strobe_source 0 pulse(0 {vdd} 5n 2n 2n 248n 500n 1)
rstrobe strobe_source strobe 100
xcomparator_a sense_a vref_a strobe vdd 0 above_a comparator

* copy b: the same network, clk held high
* Vout1 sits at the nominal trip point, so the tap is at the reference and the pair is balanced.
vvout1 vout1 0 dc 1.05 ac 1
xdivider vout1 0 sense sense_divider
vref ref 0 dc 0.6 ac 0
rref ref vref 10k
xref_filter0 vref 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xref_filter1 vref 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xref_filter2 vref 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
vclock clock 0 {vdd}
xcomparator_b sense vref clock vdd 0 above_b comparator

* integration state of copy b
* With clk high and nothing held, the DC solution is a latched state and the pair carries no current.
* So p and n are held at their average over the window and outp and outn at vss, where the reset
* left them. The held sources take the pair's short-circuit drain currents, and two CCVS of 1 kOhm
* turn their difference into the output voltage. Both are noiseless. The sources reach the inner
* nets by their schematic names, so a renamed net shows up as a drain current of zero.
vhold_p xcomparator_b.p 0 0
vhold_n xcomparator_b.n 0 0
vhold_outp xcomparator_b.outp 0 0
vhold_outn xcomparator_b.outn 0 0
hdrain_p drain_p 0 vhold_p 1k
hdrain_n drain_n 0 vhold_n 1k

.option reltol=1e-4

.control
let vdd_value = @vsupply[dc]
let half = vdd_value / 2

* integration window of copy a
* It opens where p and n turn upward after the strobe edge. Before that the forming channel of the
* pair pulls them below vss, where the reset switches clamp them, so nothing is integrated.
* It closes when outp and outn rise back through vss, that is when the regeneration PMOS conduct.
tran 10p 70n 0 20p
let drains = (v(xcomparator_a.p) + v(xcomparator_a.n)) / 2
let outputs = (v(xcomparator_a.outp) + v(xcomparator_a.outn)) / 2
meas tran strobe_edge when v(strobe)=$&half rise=1 > /dev/null
meas tran window_end when outputs=0 rise=1 td=$&strobe_edge > /dev/null
meas tran drains_low min drains from=$&strobe_edge to=$&window_end > /dev/null
let drains_turn = drains_low + 1m
meas tran window_start when drains=$&drains_turn rise=1 td=$&strobe_edge > /dev/null
meas tran drains_average avg drains from=$&window_start to=$&window_end > /dev/null
let integration_ns = (window_end - window_start) * 1e9
echo "integration_ns = $&integration_ns"

* noise bandwidth
* The window is a boxcar of length T, whose equivalent noise bandwidth is 1/(2T), so the band runs
* from 1 kHz to 1/(2T). Noise below 1 kHz is slower than a whole calibration and acts as offset.
* The tap filter (148 kHz) lies inside the band, so the divider's noise is taken whole.
let bandwidth = 1 / (2 * (window_end - window_start))
let bandwidth_mhz = bandwidth / 1e6
echo "noise_bandwidth_mhz = $&bandwidth_mhz"
set bandwidth = $&bandwidth
set drains_hold = $&drains_average
destroy all

* operating point of copy b
alter vhold_p dc = $drains_hold
alter vhold_n dc = $drains_hold
op
let sense_op_v = v(sense)
let string_current = -i(vvout1)
let upper_ohm = (v(vout1) - v(sense)) / string_current
let lower_ohm = v(sense) / string_current
let thevenin_ohm = upper_ohm * lower_ohm / (upper_ohm + lower_ohm)
let divider_thevenin_mohm = thevenin_ohm / 1e6
let drain_ua = i(vhold_p) * 1e6
let pair_gm_us = @m.xcomparator_b.xin_p.msky130_fd_pr__pfet_01v8[gm] * 1e6
let kelvin = @rref[temp] + 273.15
echo "sense_op_v = $&sense_op_v"
echo "divider_thevenin_mohm = $&divider_thevenin_mohm"
echo "drain_hold_v = $drains_hold"
echo "drain_current_ua = $&drain_ua"
echo "pair_gm_us = $&pair_gm_us"
set thevenin_ohm = $&thevenin_ohm
set kelvin = $&kelvin
destroy all

* gains from Vout1 at the bottom of the band, and the shape of the tap filter
ac dec 20 1k $bandwidth
let sense_gain = mag(v(sense))
let output_gain = mag(v(drain_p) - v(drain_n))
let last = length(frequency) - 1
let hertz = real(frequency)
let step = hertz[1,last] - hertz[0,last-1]
let shape = (sense_gain / sense_gain[0]) ^ 2
let trapezoids = step * (shape[1,last] + shape[0,last-1]) / 2
let shape_hertz = mean(trapezoids) * length(trapezoids)
let divider_ratio = sense_gain[0]
let gain_low = output_gain[0]
set divider_ratio = $&divider_ratio
set output_gain = $&gain_low
set shape_hertz = $&shape_hertz
destroy all

* everything, at the output of copy b
noise v(drain_p, drain_n) vvout1 dec 20 1k $bandwidth
let total_uv = onoise_total / $output_gain * 1e6
set total_uv = $&total_uv
destroy all

* divider, at the tap
noise v(sense) vvout1 dec 20 1k $bandwidth
let divider_noise_uv = onoise_total / $divider_ratio * 1e6
set divider_noise_uv = $&divider_noise_uv
setplot noise1
let divider_noise_density = onoise_spectrum[0] * 1e9
set divider_noise_density = $&divider_noise_density
destroy all

* reference network, at inn
* The AC stimulus moves to the reference for this run alone, because the gains above must see
* Vout1 only.
alter vvout1 acmag = 0
alter vref acmag = 1
noise v(vref) vref dec 20 1k $bandwidth
let reference_noise_uv = onoise_total / $divider_ratio * 1e6
set reference_noise_uv = $&reference_noise_uv
destroy all

* divider as 4kTR
* The body of res_xhigh_po is a behavioural resistor in the kit, and ngspice gives those no noise.
* This figure puts 4kT times the measured Thevenin resistance at the tap, shaped by the measured
* transfer from Vout1 to the tap, and refers it to Vout1.
let thermal = 4 * 1.380649e-23 * $kelvin * $thevenin_ohm
let divider_4ktr_density = sqrt(thermal) * 1e9
let divider_4ktr_uv = sqrt(thermal * $shape_hertz) / $divider_ratio * 1e6

* comparator, the rest
* Everything at the output of copy b that is neither the divider nor the reference belongs to the
* comparator. Both of those are flat through the pair up to the top of the band.
let divider_noise_uv = $divider_noise_uv
let reference_noise_uv = $reference_noise_uv
let comparator_square = $total_uv ^ 2 - divider_noise_uv ^ 2 - reference_noise_uv ^ 2
let comparator_noise_uv = 0
if comparator_square > 0
  let comparator_noise_uv = sqrt(comparator_square)
end

* total, with the larger divider figure
let divider_used_uv = divider_4ktr_uv
if divider_noise_uv > divider_4ktr_uv
  let divider_used_uv = divider_noise_uv
end
let noise_vout1_uv = sqrt(comparator_noise_uv ^ 2 + divider_used_uv ^ 2 + reference_noise_uv ^ 2)

* densities in nV/sqrt(Hz), noise on Vout1 in uV rms
echo "divider_noise_density = $divider_noise_density"
echo "divider_4ktr_density = $&divider_4ktr_density"
echo "divider_noise_uv = $&divider_noise_uv"
echo "divider_4ktr_noise_uv = $&divider_4ktr_uv"
echo "reference_noise_uv = $&reference_noise_uv"
echo "comparator_noise_uv = $&comparator_noise_uv"
echo "noise_vout1_uv = $&noise_vout1_uv"
.endc

.end
