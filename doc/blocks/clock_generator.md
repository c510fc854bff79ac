# clock_generator

The clock generator turns the 8 MHz input clock into the four non-overlapping phases of the power stage, the
logic clock and the comparator strobe. A two-phase clock made from clk_in runs a two-bit counter and a one-hot ring
of four flip-flops, and each ring output becomes a phase through a cell that delays only its rising edge. The
divider picks every input edge, every second or every fourth for the ring, so the phases repeat at 2, 1 or 0.5 MHz.
Everything is our own static CMOS on `sky130_fd_pr__nfet_01v8` and `pfet_01v8`, 419 transistors (219 PFET,
200 NFET), in `netlist/clock_generator.spice`. The block bench is `benches/clock.sp`.

    .subckt clock_generator clk_in div_sel1 div_sel0 enable logic_clock_enable sense_enable vdd vss
    +                       ph3 ph2 ph1 ph0 clk_logic strobe run

| Port | Direction | Function |
|---|---|---|
| clk_in | in | 8 MHz clock |
| div_sel1, div_sel0 | in | 0: ring at every input edge (2 MHz phases), 1: every second, 2 and 3: every fourth |
| enable | in | low holds every phase low, run low and the ring at its reset state |
| logic_clock_enable | in | low stops clk_logic low |
| sense_enable | in | low stops strobe low |
| ph3 to ph0 | out | phases, one high at a time, ph0 first after run rises |
| clk_logic | out | B (clk_in / 4) gated by logic_clock_enable |
| strobe | out | clk_logic gated by sense_enable |
| run | out | rises 1.5 to 2.0 us after enable once enable has been low for the minimum low time (not measured; after a short low pulse run can return with enable), falls with it; the switch driver's enable |

## Design

| Part | What it is |
|---|---|
| input phases | `clkgen_nonoverlap`: pm is high while clk_in is low and ps while it is high, each with its complement (pmb, psb). rm is pm gated by the ring tick. psb can fall only once pmb and rmb are high, and pm can rise only once ps is low, so one phase is off at every transmission gate before the other starts to conduct. The clk_in devices are 0.42/0.5 to limit the crowbar current on the 2 ns input edges |
| counter | two-bit Johnson counter (A, B) on pm and ps, states 00, 10, 11, 01. B is clk_in / 4 with 50% duty and falls at the wrap 01 to 00. Its two flip-flops (`clkgen_dffd`) have no keepers, because every node is rewritten each input period |
| retiming | div_sel1, div_sel0 and enable are sampled on the falling edge of B (`clkgen_dff`, and `clkgen_dffr` for en_s, which enable low clears at once) |
| start wait | three more `clkgen_dffr` after en_s (wait1, wait2, run) on the same falling edge of B and the same reset |
| tick | every edge for /1, states 00 and 01 for /2, state 01 for /4 (and 3). Every setting ticks at the wrap, where a new div_sel takes effect, so the old period ends whole and the new one starts whole |
| ring | four flip-flops, D0 = NOR3(Q0, Q1, Q2), Dk = Q(k-1), self-correcting one-hot. The masters open on rm, only in the pm phase before a tick, and the slaves on every ps phase. Reset (asynchronous, both latches forced) to Q3 = 1 while run is low, so the first tick after run rises raises ph0 |
| flip-flops | transmission-gate master-slave with separate master (pm, pmb) and slave (ps, psb) clocks. Latches that hold for long have a keeper starved to about 20 nA (vbn) and 130 nA (vbp), which any transmission gate overwrites |
| phases | per phase, t = NAND(Q, run), a delay cell delays only the rising edge, ph = NOR(t, y) through two inverters (the last 0.84/0.42 for the 20 fF line) |
| delay cell | `clkgen_dly`: t falls, x rises through a starved PFET (eight separate 0.42/0.5 units mirrored from the bias diode, about 1 uA at tt), and y falls after the delay. t rising pulls x down at once. The second stage is 0.5 um long to limit its crowbar current while x ramps |
| bias | `clkgen_bias`: 22 NFETs 0.42/19 in series with their gates at vdd feed a diode PFET (a 3 x 3 array of 0.42/0.5 units, vbp), about 130 nA at tt. A 0.42/4 PFET mirror feeds a diode NFET (vbn, about 20 nA) for the keepers. An NFET stack moves less over the corners than a PFET stack (dead-time ratio ss_cold to ff_hot about 1.9 instead of 2.3) |
| clk_logic, strobe | B gated by logic_clock_enable, and clk_logic gated by sense_enable, each by a latch that is open while its clock is low, a NAND and a 0.84/0.42 inverter |

While enable is low, en_s and run are forced low at once, every t is high, so every phase is low, and the ring is
held at its reset state. The reset of `clkgen_dffr` and `clkgen_dffs` forces only their NAND and NOR outputs; the
stored nodes (m1, s1) follow through the starved keepers, so after a short low pulse en_s, the start wait and the
ring can come back in their old state. After a long enough low time (not measured), a rising enable sets en_s at
the next wrap and run three wraps later, where the ring also ticks.

## Start wait

The switch driver takes run as its enable. Its enable-low sequence empties the flying capacitors and brings Vout1 to
Vin, and with run it also goes on for a fixed time after each rise of enable, before the first phase. run follows
en_s by three more flip-flops on the falling edge of B, so it rises 1.5 us after en_s, which is 1.5 to 2.0 us after
enable depending on where enable falls in the B period. Because the flip-flops share en_s's reset, run falls within
a gate delay of enable. Once run is high the chain's data never changes, so it costs only its clock load on b and bb
(3 x 2 transmission gates at 2 MHz).

The chain has the same hold hazard as the other retiming flip-flops, and here the data does move at the edge. A
stage's master closes one inverter after B falls (bb rising), while the stage before it opens its slave through the
PMOS gated by b as soon as b starts to fall. If the new bit reached the next master in that gate delay, it would pass
two stages on one edge and run would come up 0.5 us early. In a run of the clock bench at tt with a 20 ps largest
step (plain ngspice on the deck that signoff wrote), bb rose 123 ps after b fell and en_s 276 ps after, and the next
master node moved by less than 1 mV at each of the three edges. run_delay_us in the clock bench shows a failure as
0.5 us missing.

Benches that start from precharged plates (function, steady, nonoverlap) and the supply bench can't wait for run,
because the driver would empty the capacitors meanwhile. They hold enable high from the operating point on
(`enable_start={vdd}` in the drive library) and set the slave nodes by .ic: en_s, wait1, wait2 and run high, the
ring cleared (every Q low) and the counter in state 01. The cleared ring holds every phase low, and its next state
is the reset state's, so the first tick, at the wrap at 21 ns, raises ph0 alone. The ring then starts at 21 ns, as
the nonoverlap bench did before, and 375 ns earlier than the function bench's old start, whose counter came up in
state 00. A short run of the function deck at tt (plain ngspice on signoff's deck, 0.6 us) showed every phase
low at the operating point with run, en_s, wait1 and wait2 high, the driver's empty and precharge nodes below
1 mV throughout, ph0 rising at 28 ns, then ph1, ph2 and ph3 125 ns apart, and never two phases high at once.

Schematic figures before and after the start wait, at tt, each from its own `signoff sim` run:

| Figure | Before | After | Command |
|---|---|---|---|
| pclk_uw | 2.690 | 2.718 | `signoff sim tools/records.toml clock --corner tt` |
| pclock_uw | 2.470 | 2.515 | `signoff sim signoff/gamut_rail.toml function --corner tt` |
| pdriver_uw | 6.566 | 6.594 | the same |
| pdig_uw | 9.353 | 9.429 | the same |
| window_margin_mv | 141.55 | 141.56 | the same |
| period_error_ns | 0.09 | 0.05 | the same |
| min_gap_ns (Normal, High) | 4.846 (4.901, 4.846) | 4.899 (5.100, 4.899) | `signoff sim signoff/gamut_rail.toml nonoverlap --corner tt --samples 0` |

The chain itself adds 0.028 uW in the clock bench. In the function bench pclock_uw rose by 0.045 uW and pdriver_uw
by 0.028 uW, so pdig_uw by 0.075 uW, which is 0.047 uW more than the chain's own cost, although the ring, the
strobe and the loads switch as before. We have not yet separated this from the changed start (the ring starts
375 ns earlier) and the solver's step pattern.

The retiming flip-flops still run from b and bb, one inverter apart, so their two latches overlap for about one
gate delay at each edge of B. Their data must then be steady, and it is: the logic changes div_sel and enable only
after clk_logic has risen, which comes two gates after B.

Delay-cell energy, measured alone on its own supply at 2 MHz (one rising and one falling edge every 250 ns), plus
its share of the bias current (four cells, 16 M edges/s), is 30 fJ an edge at tt, 46 fJ at ff_hot and 21 fJ at
ss_cold.

## Counting inside the core

The first version clocked a ripple counter from ck and ckb, where ckb came from a 0.42/0.5 input inverter and ck one
inverter later. At every edge of clk_in both transmission gates of a flip-flop conducted for a while, and during
that time new data could run from the master through the slave. Inside the core at ff_hot, at ngspice's default
reltol, the solver crossed the falling input edge in two steps of about 0.7 ns. In that step the slave node of A was
written to 0.8 V, half way, and with only the 20 nA keeper to restore it, it settled the wrong way 8 ns later. A
toggled on the falling edge, and B ran at three input periods instead of four.

This was a race of the circuit, which the coarse step only decided. Simulated alone at ff_hot with reltol 1e-5 and
a 20 ps step, the same overlap pushed the held slave node by 90 mV with 2 ns input edges and by 300 mV with 16 ns
edges. A slower edge, a heavier load on ckb or more noise on the supply would carry it further.

The mend gives every counter and ring flip-flop two clocks that never overlap, and it makes the counter a Johnson
counter, so that both its flip-flops run on the same two phases. No ordering inside a flip-flop then depends on an
edge rate or on the integration step.

The runs below use a copy of `benches/function.sp` with div_sel = 2 (0.5 MHz switching) at Vin 0.8 V (plain
ngspice, with signoff's start-up settings). The committed function bench fixes reltol at 1e-4 and checks periods at
2 MHz, so it could not run this case unchanged. "2 ns step" is the old `.tran 2n 12u`, and "20 ns step" is the
committed `.tran 2n 12u 0 20n` with KLU. B's period is the shortest and longest over 18 periods from 2 us on, and
ph0's period is the mean of four periods.

| Clock generator | Corner | reltol, largest step | B period (ns) | ph0 period (us) | Clock power (uW) | CPU (s) |
|---|---|---|---|---|---|---|
| first version | ff_hot | default, 2 ns | 375.0 | 1.500 | 6.75 | 112 |
| first version | ff_hot | default, 20 ns | 369.9 to 380.1 | 1.500 | 7.31 | 78 |
| first version | ff_hot | 1e-4, 20 ns | 500.0 to 500.0 | 2.000 | 2.26 | 113 |
| mended | tt | default, 2 ns | 500.0 to 500.0 | 2.000 | 1.45 | 92 |
| mended | tt | default, 20 ns | 499.9 to 500.1 | 2.000 | 1.43 | 44 |
| mended | tt | 1e-4, 20 ns | 500.0 to 500.0 | 2.000 | 1.37 | 95 |
| mended | ss_cold | default, 2 ns | 500.0 to 500.0 | 2.000 | 1.05 | 79 |
| mended | ss_cold | default, 20 ns | 499.7 to 500.3 | 2.000 | 1.04 | 42 |
| mended | ss_cold | 1e-4, 20 ns | 499.9 to 500.1 | 2.000 | 1.01 | 91 |
| mended | ff_hot | default, 2 ns | 500.0 to 500.0 | 2.000 | 2.38 | 99 |
| mended | ff_hot | default, 20 ns | 499.7 to 500.3 | 2.000 | 2.33 | 47 |
| mended | ff_hot | 1e-4, 20 ns | 500.0 to 500.0 | 2.000 | 2.27 | 94 |

## Bench

`benches/clock.sp` feeds the supply through 1 Ohm and clk_in at 8 MHz through 100 Ohm with 2 ns edges. Each phase
carries 20 fF of MIM, clk_logic and strobe 10 fF. The enables and div_sel go through 1 kOhm with 1 ns edges and
change 4 ns after a rising edge of clk_logic. The counter starts in state 00 (.ic on its two slave nodes). One
18.4 us run raises enable at 0.65 us (en_s at 0.896 us, run at 2.396 us), then has div_sel 0 from 2.896 to 4.896 us
(dead time, periods, power and the gap between pm and ps over four whole ring periods), sense_enable low from 5.15
to 6.15 us, logic_clock_enable low from 7.15 to 7.65 us, then div_sel 1 at 8.65 us, 2 at 12.15 us and 0 at
17.15 us, and enable low again at 18.2 us. run_delay_us is the time from enable to run, and run_fall_ns the same at
the fall. ph_min_high_ns and overlap_ns cover the whole run after enable up to its fall, clk_logic_min_high_ns and
strobe_min_high_ns the whole run. It runs at reltol 1e-4 with KLU
and a largest step of 1 ns.

## Figures

From `signoff sim tools/records.toml clock --corner tt,ss_cold,ff_hot`, schematic, no wire loads, after the start
wait was added.

| Figure | tt | ss_cold | ff_hot | Target |
|---|---|---|---|---|
| run_delay_us (enable 246 ns before a wrap) | 1.747 | 1.748 | 1.746 | 1.5 to 2.0 |
| run_fall_ns | 0.37 | 0.54 | 0.26 | a gate delay |
| dead_min_ns | 5.03 | 7.48 | 4.00 | at least 3 |
| dead_max_ns | 5.29 | 7.81 | 4.21 | at most 10 |
| clock_gap_ns (pm or rm falling to ps rising, and back, at vdd/2) | 0.160 | 0.253 | 0.134 | above 0 |
| phase_period_us (div_sel 0) | 0.500 | 0.49998 | 0.500 | 0.5 |
| phase_period_div2_us (div_sel 1) | 0.99998 | 1.000 | 1.000 | 1 |
| phase_period_div4_us (div_sel 2) | 2.000 | 2.000 | 2.000 | 2 |
| clk_logic_period_us | 0.49999 | 0.49999 | 0.500 | 0.5 |
| pclk_uw | 2.72 | 1.98 | 4.21 | |
| ph_reset_max_v (until run rises) | 2e-6 | 9e-7 | 4e-5 | 0 |
| strobe_stops, clk_logic_stops | 1, 1 | 1, 1 | 1, 1 | 1 |
| ph_min_high_ns (whole run, three div_sel changes) | 118.2 | 114.6 | 119.6 | no runt |
| clk_logic_min_high_ns, strobe_min_high_ns | 249.9, 249.9 | 249.8, 249.8 | 249.9, 249.9 | no glitch |
| overlap_ns (any two phases above vdd/2) | 0 | 0 | 0 | 0 |

Before the start wait the same bench (with its old timeline) gave pclk_uw 2.69 at tt, dead_min_ns 4.98 and
dead_max_ns 5.25.

## Power

The two-phase clock has more lines than the old ck and ckb, but the Johnson counter toggles each flip-flop at
clk_in / 4 instead of clk_in / 2, the counter flip-flops lost their keepers, and the ring gate lost its latch. The
table gives the supply power with the ring at every input edge (2 MHz phases), at reltol 1e-4.

| Run | Corner | First version (uW) | Mended (uW) |
|---|---|---|---|
| clock generator alone, 20 fF on each phase, 16 input periods | tt | 2.707 | 2.680 |
| the same | ss_cold | 1.971 | 1.955 |
| the same | ff_hot | 4.160 | 4.132 |
| function bench, pclock_uw | tt | 2.508 | 2.470 |
| function bench, pdig_uw (the digital_power row, at most 10 uW) | tt | 7.962 | 7.900 |

At 0.5 MHz the ring slaves now switch at every input period, and the core run at ff_hot above took 2.27 uW against
2.26 uW for the first version.

## Non-overlap at the power switches

`benches/nonoverlap.sp` runs the clock generator, the switch driver and the power stage as the core connects them,
with the core's wire loads, rail capacitors and output loads. Vin comes from a bench source through 100 Ohm. The
clock arrives through 100 Ohm with 2 ns edges and each digital supply through 1 Ohm. The plates start precharged,
enable and run high from the start and the counter in state 01 (see Start wait), so the ring starts at 21 ns, and
the window from 75 to 555 ns holds one whole ring period at 2 MHz. The deck runs Normal and then High (alterparam and reset, so a mismatch sample stays the same).
Each mode is 0.575 us at reltol 1e-4 with KLU and a largest step of 1 ns.

A switch counts as on while either of its devices has its gate beyond the nearer of its own two terminals by
0.35 V (NMOS) or 0.45 V (PMOS), taken from the live node voltages. These are about the kit's thresholds at ff_hot
without body effect, so the gap reads short at the other corners. We use them rather than vdd/2 because the
bootstrapped tin and bin gates swing to about vin + 0.85 vdd, and a fixed vdd/2 crossing would then say little
about conduction (it would also read the bgnd switch, whose source is at 0 V, as on too late and off too early).
At each plate (t0 to t3, b0 to b3) every stretch with no switch on is a gap, from a turn-off to the next turn-on,
and every stretch with two switches on counts as minus its length. min_gap_ns is the shortest over all plates,
boundaries and both modes, and a comment line names the plate and the two switches. A plate that shows fewer than
four boundaries in the window voids the run with an error, so a stuck switch can't pass.

The measurement was checked on synthetic gate waveforms with known answers: a 3.22 ns gap in Normal with 5.22 ns in
High and the reverse (3.22 ns both times, named in the right mode), a 1.78 ns overlap (-1.78 ns), and a missing gate
node and a plate without boundaries (both refused).

Results of `signoff sim` of the bench with 20 fixed-seed mismatch samples at each corner, run from a scratch copy of
the configuration that holds the nonoverlap row. The power stage is its extracted layout, with the wire loads that
lie outside it. The 60 runs took 24 CPU-minutes, about 24 s a run for both modes.

| Corner | Nominal (ns) | 20 samples, min to max (ns) | Sigma (ns) | Shortest gap |
|---|---|---|---|---|
| tt | 4.74 | 3.93 to 5.05 | 0.25 | High, t_i: tin_i off, then tout2_i on (19 samples), or Normal, ser off, then tout2_i on (1) |
| ss_cold | 7.08 | 5.73 to 7.80 | 0.42 | High, t_i: tin_i off, then tout2_i on |
| ff_hot | 3.78 | 3.26 to 4.06 | 0.17 | High, t_i: tin_i off, then tout2_i on |

The worst sample is 3.26 ns at ff_hot, against a limit of 1 ns. In High the shortest gap is the step from role 2
to role 3 at a top plate, where a bootstrapped tin switch turns off. With the schematic stage and its estimated
plate loads the same runs gave 3.25 ns as the worst, at the same sample.

## Other checks, run once (not in the benches)

- Ring recovery at tt, div_sel 0: the ring forced by .ic on the master and slave nodes (enable high, div_sel
  retimed to 0), the state before each ring edge written Q3..Q0: 1010 -> 0100; 0101 -> 1010 -> 0100;
  1110 -> 1100 -> 1000; 0011 -> 0110 -> 1100 -> 1000; 1111 -> 1110 -> 1100 -> 1000; 0000 -> 0001. The ring is one-hot
  within three clocks in every case, and until then two phases can be high together. enable low always resets the
  ring, so such a state can only come from an upset.
- Dead-time mismatch of one phase cell with the bias and a 20 fF load (30 fixed seeds, MC_MM_SWITCH=1), made on
  the first version, whose phase cell and bias are unchanged: sigma 8.3% at tt (mean 6.05 ns), 9.1% at ss_cold
  (8.70 ns) and 7.7% at ff_hot (5.13 ns). The bias diode is a 3 x 3 array and the starved PFET eight separate units
  for this, because as one device each the sigma was 30%.

## Open points

- With mismatch the dead time at ss_cold reaches about 10 ns at +3 sigma (7.8 ns nominal, sigma 9%), so the slow
  side has little room left. About 5% more bias current would centre it.
- A ring that is not one-hot (upset only) drives two phases at once for up to three ring clocks.
- enable falling cuts the phase in progress short (shut-down only).
- No layout, and no wire loads in the block bench.
- The short enable-low pulse above: no bench pulses enable in operation, so the minimum low time that restarts the
  wait at every corner has not been measured (`signoff/pending`, enable_short_pulse).
- The stress and startup benches run with the start wait in every CI run. The light rise run (`doc/light_rise.md`)
  is from before it.
- The supply and steady benches were changed in the same way as the function bench but not run.
