# Comparator and sense divider

The comparator tells the calibration logic whether Vout1 is above 1.05 V. A divider of seven equal res_xhigh_po units (`netlist/sense_divider.spice`) takes 4/7 of Vout1 to the sense node, where a MIM cap filters it, and the comparator (`netlist/comparator.spice`) compares that with the 0.6 V reference on each rising edge of its strobe. Its output above is 1 when inp is above inn and holds between strobes. When the strobe stops, a slow timer clears above to 0, so the logic never finds a stale 1 after it has stopped its clock.

## Ports

| Block | Port | Direction | Meaning |
|---|---|---|---|
| comparator | inp | in | sense node from the divider |
| comparator | inn | in | filtered 0.6 V reference |
| comparator | clk | in | strobe, 2 MHz, 250 ns high, decides on the rising edge |
| comparator | vdd, vss | supply | digital supply |
| comparator | above | out | 1 when inp > inn, held between strobes, cleared while clk stays low |
| sense_divider | vout1 | in | converter output |
| sense_divider | vss | supply | ground, also the substrate terminal of the resistors |
| sense_divider | sense | out | 4/7 of Vout1, filtered |

## Sense divider

Each unit is 0.69 um wide and 181 um long, about 571 kOhm, so the string is 4.0 MOhm and draws 0.26 uA at 1.05 V. Three units sit above the tap and four below it. The width keeps the ratio mismatch near 1.4 mV sigma on Vout1, and every unit is its own instance so that each gets its own mismatch draw. The 1.1 pF MIM filter (23 x 23 um) sits on the 0.98 MOhm Thevenin resistance of the tap. With the poly's own capacitance the filter delay is about 1.1 us, under the 1.5 us allowed. Its bottom plate is on vss, so the missing bottom-plate parasitic of the MIM model changes nothing here.

We check the operating point of the string in every comparator bench run, because res_xhigh_po can land on a false one of hundreds of volts. The bench prints the unloaded tap ratio, which came out 0.57149 (4/7 is 0.57143) at all three corners.

## Comparator

The core is a PMOS-input StrongARM. While clk is low, four NMOS switches hold the input-pair drains (p, n) and the latch outputs (outp, outn) at vss and the tail is off. On the rising edge the tail turns on, the pair integrates its difference onto p and n, and the cross-coupled pairs regenerate. When inp is above inn, the inn device carries more current, so outn rises and outp returns to vss. Two inverters turn the outputs into active-low set and reset pulses for a NAND latch, and a last inverter drives above. Every device that matters for offset is its own instance, and the block has no m= anywhere.

| Devices | Type | W/L (um) | Reason |
|---|---|---|---|
| input pair | pfet_01v8 | 6 / 1 | W L = 6 um2 for 3.4 mV pair sigma. At ss_cold Vsg is about Vt (gm/ID near 19), W/L = 6 keeps the decision near 40 ns |
| tail | pfet_01v8 | 0.84 / 0.5 | limits the pair current at ff_hot so the pair stays near moderate inversion (gm/ID about 9 at tt) |
| regeneration pairs | nfet_01v8, pfet_01v8 | 0.42 / 0.5 | about 21 mV latch sigma, which the pre-gain divides down |
| reset switches | nfet_01v8 | 0.42 / 0.15 | minimum, they only discharge a few fF in 250 ns |
| clock buffer, latch, output | nfet_01v8, pfet_01v8 | 0.42 (0.84 for inverter PMOS) / 0.15 | minimum logic |

The inverters between the StrongARM and the latch give both outputs the same load and a normal switching threshold, so the partial rise of the losing output during regeneration is kept away from the latch inputs. The pre-gain was not simulated on its own. The 40-sample sigma (below) is close to what the input pair alone gives (3.4 mV times 7/4, 5.9 mV), so the latch and the divider add little.

### Clear after the strobe stops

The timer node is reset to vss by an NMOS on clk during every high phase. While clk is low, a stack of forty pfet_01v8 devices of 0.42/7.8 um with their gates on vss charges it. The stack behaves as a current source of about 20 nA at tt (35 nA at ff_hot) into a 55 fF MIM cap. Between strobes the node rises to at most about 0.45 V (ff_hot), which stays under the detector. When the strobe stops, the node keeps rising and a detector inverter with two series NMOS pulls clear_b low, which forces the latch to 0. Once the node is at vdd no current flows, so the clear costs only leakage afterwards.

The latch is set up so that a set from the StrongARM wins over clear_b. When the strobe restarts, the first decision is therefore taken correctly even though the timer node needs a moment to discharge. Longer single devices would have been smaller, but pfet_01v8 of 0.42 um width and more than 8 um length falls into a model bin that fails its parameter check at ss (negative pclm), so the stack is made of 7.8 um devices.

## Benches

`benches/offset.sp` is the bench of the comparator_offset row. Vout1 ramps at 2 mV/us from 1.015 to 1.085 V through 1 kOhm, so each 2 MHz decision sees about 1 mV more. The reference comes through 10 kOhm with 3 pF of MIM, the strobe through 100 Ohm with 2 ns edges, the supply through 1 Ohm, and above drives a sky130_fd_sc_hd__buf_1. The figure vout1_offset_mv is Vout1 at the strobe that first returns above = 1, less 1050 mV, less the lag of the divider filter. A second divider on the same ramp, unloaded, gives that lag (about 2.2 mV). The strobe then stops with Vout1 at 1.085 V and the bench prints above_after_stop_v 5.5 us later. Each run is 44 us of transient and takes about 32 s.

`benches/comparator.sp` is a block bench that no row reads. Copy a of the comparator repeats the ramp without mismatch and gives the trip point and filter delay. Copy b sees steps of 10 mV either side of the reference and gives the decision delay, the energy per decision with above steady at 1, the clear time after its strobe stops, and the supply current left with the strobe stopped.

Both benches set reltol to 1e-4. With the default, the latch resolves its start-up imbalance so coarsely that single decisions came out wrong by tens of mV, and one mismatch sample even tripped 50 mV low. At tt without mismatch the offset was the same with 1e-4 and 1e-5.

## Results

Block bench, `signoff sim -j 2 signoff/gamut_rail.toml comparator --corner tt,ss_cold,ff_hot` (schematic, no mismatch):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| trip point on Vout1 (V) | 1.0528 | 1.0498 | 1.0558 |
| decision delay at 10 mV (ns) | 4.6 | 37.8 | 2.2 |
| energy per decision (fJ) | 155 | 88 | 299 |
| power at 2 MHz (uW) | 0.31 | 0.18 | 0.60 |
| clear after the last strobe (us) | 1.39 | 1.89 | 1.19 |
| supply current, strobe stopped (nA) | 4.5 | 5.1 | 28 |
| divider filter delay (us) | 1.08 | 1.10 | 1.03 |

The trip point includes the 1 mV step of the ramp, which adds about 0.5 mV on average.

Mismatch, `signoff sim -j 2 signoff/gamut_rail.toml offset --corner tt` (the row's 40 fixed-seed samples at tt, schematic):

| Figure | Value |
|---|---|
| vout1_offset_mv, sigma | 6.37 mV (limit 10 mV) |
| vout1_offset_mv, mean | 3.1 mV |
| vout1_offset_mv, range | -12.2 to 17.8 mV |
| above_after_stop_v, highest | 1.0 uV |

The CI runs since the per-strobe reader (for example that of 12c1895) give a sigma of 6.49 mV for the same 40 samples, which `doc/results.md` keeps. The draws follow the order of the instances in the netlist, so reordering devices gives another set of 40 samples. An earlier order of the same circuit gave a sigma of 6.09 mV and a mean of 3.5 mV.

## Known limits

- Power at 2 MHz is 0.31 uW at tt and 0.60 uW at ff_hot. From a run with split supplies outside signoff, half (ff_hot) to 60% (tt) goes through the tail, mostly the channel charge of the input pair (W L = 6 um2 each) and the p and n nodes, which every reset dumps to vss. The clear timer takes about 20 nA at tt and 35 nA at ff_hot.
- The strobe kicks the sense node through the input pair's gate capacitance. During the high phase sense sits 5.7 mV (tt), 2.6 mV (ss_cold) and 9.1 mV (ff_hot) above the unloaded divider copy. The reference has 3 pF behind 10 kOhm and recovers within tens of ns, while sense has 1.1 pF behind 0.98 MOhm, so the kick leaves a systematic trip shift of a few mV, which the trip points above include.
- The clear time was checked at the three corners only. Its margin to 0.4 us at ff_hot is 3 times and to 5 us at ss_cold 2.6 times.
- Noise is an estimate from .noise in its own deck, 0.53 to 0.93 mV rms on Vout1 over the corners (`comparator_noise.md`), well under the offset.
