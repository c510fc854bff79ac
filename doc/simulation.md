# Simulation settings

Every bench whose figures hang on a comparator decision or on the clock generator's count runs at reltol 1e-4
with KLU and a largest step of 20 ns: function, startup, steady, offset, comparator, clock and cosim. The clock,
non-overlap and comparator benches take 1 ns, because they time edges (the comparator's reason is below). At ngspice's
default reltol of 1e-3 the comparator's latch resolved its small starting imbalance badly (its trip moved by 25 mV)
and, inside the core at ff_hot, the clock generator's input counter miscounted. KLU is set in the transient decks
only, because it breaks `.noise`. Without a largest step ngspice takes TSTEP as one, so `.tran 2n 12u` would force
at least 6,000 steps.

## Settings against the default

These runs are of the function bench at tt on the circuit of commit 338cace (12 us, one thread).

| Options | Run time | window_margin_mv | pdig_uw |
|---|---|---|---|
| default reltol, `.tran 2n 12u` | 138 s | 139.67 | 7.648 |
| reltol=1e-4 | 287 s | 139.74 | 7.362 |
| reltol=1e-4, `.option klu` | 175 s | 139.74 | 7.359 |
| reltol=1e-4, klu, TMAX 20 ns (the settings in use) | 153 s | 139.75 | 7.380 |

A later run of the same bench with these settings, on a machine shared with three other workers, took 160 s and
printed the same two figures (139.75 mV, 7.38 uW).

## Settings against a ten times tighter reltol

The steady bench at Vin 0.8 V (tt and ff_hot) and the startup bench at tt were run once at the settings in use and
once at reltol 1e-5, with everything else equal. The circuit is that of commit 338cace with the benches of this
change. Run times are ngspice's analysis times of each run on the shared machine, so they carry some noise from the
load.

Steady bench, Vin 0.8 V, decisions after 6 us of settling and the window from 12 to 14 us:

| Corner | reltol | Pick | Vout1 avg (V) | Vout1 min / max (V) | Vout2 avg (V) | Ripple (mV) | Digital power (uW) | Efficiency (%) | Run time (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1e-4 | Normal 0.5 MHz | 1.16105 | 1.15695 / 1.16306 | 0.373355 | 6.109 | 2.495 | 76.39 | 129 + 84 + 96 |
| tt | 1e-5 | Normal 0.5 MHz | 1.16104 | 1.15695 / 1.16305 | 0.373345 | 6.109 | 2.465 | 76.58 | 306 + 168 + 261 |
| ff_hot | 1e-4 | Normal 0.5 MHz | 1.16953 | 1.16520 / 1.17206 | 0.376442 | 6.858 | 6.228 | 63.10 | 140 + 107 + 114 |
| ff_hot | 1e-5 | Normal 0.5 MHz | 1.16951 | 1.16520 / 1.17204 | 0.376424 | 6.847 | 6.073 | 63.61 | 296 + 174 + 261 |

The rail voltages agree within 0.02 mV, against margins of more than 200 mV. Efficiency moves by 0.2 points at tt
and 0.5 points at ff_hot, because the digital power of the clock generator moves by 0.03 and 0.15 uW. The
efficiency row's margin at ff_hot is 13 points, so the difference is under 4% of it.

The steady runs were then shortened, with 4 us of settling and the window from 10 to 12 us, since the rails start
from their precharged values and their time constants are near 1 us:

| Corner | Vout1 avg (V) | Vout2 avg (V) | Ripple (mV) | Efficiency (%) | Run time (s) |
|---|---|---|---|---|---|
| tt | 1.16089 | 0.373263 | 6.29 | 76.13 | 126 + 73 + 79 |
| ff_hot | 1.16894 | 0.376131 | 7.342 | 62.76 | 127 + 76 + 83 |

Against the longer runs, Vout1 moves by 0.2 and 0.6 mV and efficiency by 0.3 points, each a small part of its
row's margin.

Startup bench at tt, 56 us:

| reltol | ready_us | Pick | Vout1 at the end (V) | CPU time |
|---|---|---|---|---|
| 1e-4 | 29.273 | Normal 0.5 MHz | 1.1611 | 14.9 min |
| 1e-5 | 29.273 | Normal 0.5 MHz | 1.1611 | 28.4 min |

The two startup runs agree to the nanosecond on the ready time and to 0.1 mV on Vout1, against a margin of 21 us.
These comparisons are on the circuit before the bootstrap, the mended clock generator and the drawn stage. They
were not repeated on the final circuit.

## Truncation tolerance with the logic in the deck

When a deck holds any XSPICE instance, ngspice takes its truncation tolerance from the option xtrtol, default 1,
instead of trtol, default 7. The startup bench runs the logic through d_cosim and its bridges, so it ran seven
times tighter than every other bench. Over its first 10 us at tt it took 36,831 timepoints, against 16,109 for
the same deck with the logic's outputs held by sources. The startup bench now sets xtrtol=7. Both settings were run
at the three corners on the circuit of this change (`signoff sim signoff/gamut_rail.toml startup`, extracted stage,
one thread a run):

| Corner | xtrtol | ready_us | Vout1 at the end (V) | Vout1 lowest after ready (V) | Pick |
|---|---|---|---|---|---|
| tt | 1 | 29.149 | 1.1669 | 1.1621 | Normal 0.5 MHz |
| tt | 7 | 29.149 | 1.1669 | 1.1621 | Normal 0.5 MHz |
| ss_cold | 1 | 29.149 | 1.1601 | 1.1549 | Normal 0.5 MHz |
| ss_cold | 7 | 29.149 | 1.1601 | 1.1549 | Normal 0.5 MHz |
| ff_hot | 1 | 31.523 | 1.1720 | 1.1675 | Normal 0.5 MHz |
| ff_hot | 7 | 31.523 | 1.1720 | 1.1675 | Normal 0.5 MHz |

The three runs took 2,876 CPU-seconds at xtrtol 1 and 1,714 at xtrtol 7.

## Shorter runs

The startup bench stops 6 us after done rises, three periods of the 0.5 MHz clock, instead of running to 56 us.
By then the logic has held its last setting for a whole run of decisions, and the steady bench holds Vout1 at that
setting for longer. The figures above are from the shortened bench. They equal those of the 56 us runs in CI of
893b8df to the nanosecond and the 0.1 mV.

The steady bench runs only the settings that the walk's answers so far leave open (`gamut/steady.py`). At one Vin
and mode, a setting that holds implies that every faster setting of the same mode holds, because the slow-switching
impedance 1/(f C) only grows as the clock slows. The bench starts with the slowest step of the mode the model
expects. At tt it took 611 CPU-seconds for the three Vin points against 1,254 for the whole walk, with the same
picks and figures (efficiency 75.34% at Vin 0.8 V).

The non-overlap bench starts its counter one step before the wrap and enables the generator at 5 ns, so the ring
starts at 21 ns instead of 146 ns and each run is 0.575 us instead of 0.7 us. Nominal gaps against the longer
runs (`--samples 0`): 4.704 against 4.744 ns at tt, 7.075 against 7.081 ns at ss_cold and 3.784 against 3.782 ns
at ff_hot, all far from the row's 1 ns. A run at ss_cold took 23.1 CPU-seconds against 25.7.

A decision run of the steady bench first takes one decision. Eight decisions hold only if all eight are above, so a
first decision below ends the question at half the cost, and only a first decision above goes on to the run of
eight. At tt and Vin 0.6 V the Normal 2 MHz run took 100 s instead of 151 s, with the same pick and figures.

The model bench reads its switch curves at reltol 1e-3, while the switch bench, which holds the row, stays at 1e-4.
At tt one point of each switch kind moved by 2.1% (tin), 1.2% (bin) and not at all for the other four, and the
run took 11 s instead of 30 s. The model's Vout1 moved by 0.02 mV and its fast-switching impedance by 0.4%. The
oxide stress that the deck also prints read 2.39 V at 1e-3 against 1.83 V at 1e-4, a numerical glitch on the
bootstrap nodes, so that figure is only taken from the switch bench.

## Step size of the comparator benches

With a 20 ns largest step, a slow decision at ss and 0 C let ngspice flip the comparator's set-reset latch within
one long step while both of its inputs were idle. The real decision reset it about 14 ns later. The comparator
bench took the first rising edge of above as the trip, so it read 25.2 mV low at ss with fast passives. With steps
of 1 ns and 0.25 ns the glitch is gone and the trip agrees within 1 mV, one strobe of the ramp. The comparator bench
now runs at 1 ns, and both trip benches read above just before the next strobe edge, as the logic reads it.
Comparator bench on the circuit of this change (schematic, no mismatch):

| Corner | Trip offset at 20 ns, first edge (mV) | Trip offset at 1 ns, sampled (mV) | Decision delay at 1 ns (ns) |
|---|---|---|---|
| tt | -0.19 | 0.81 | 4.52 |
| ss_cold | -7.15 | -0.15 | 36.5 |
| ff_hot | 4.81 | 4.81 | 2.24 |

The core's benches read each decision after the strobe's high half, so the glitch never reached them.

The offset bench runs at tt, where a decision takes 4.5 ns, and keeps its 20 ns step with the new reader. Its 40
samples at both steps, on the circuit of this change:

| Largest step | comparator_offset, sigma of 40 (mV) | CPU time |
|---|---|---|
| 20 ns | 6.487 | 478 s |
| 1 ns | 6.458 | 1,661 s |

The difference is 0.03 mV against the row's 3.5 mV margin.

## Cost of a CI run

The whole of `.ci/run` on a clean clone of commit 7ab61bc, with an empty HOME and nothing else running on the
eight-core machine, took 20 min 16 s and 121.6 CPU-minutes (120 min 22 s user, 1 min 16 s system). It holds the
model bench at three corners, the logic bench, the flow and three planted faults. The first CI run with the model
bench (commit ff13ee1) took 154.6 CPU-minutes, before the model read its switch curves at reltol 1e-3 and the
supply at two clocks and before the steady bench's first-decision runs. A run of 12faa5d, with a shorter function
window as well, took 114.1 CPU-minutes but let the router fault through (`doc/failures.md`). Earlier, commit 12c1895
took 125.5 CPU-minutes without the model, logic and flow benches, and 893b8df took 214.

The driver of the stress work (commit e35bfa1 on) has 446 transistors against 298, and the whole core runs about
1.5 times slower: a 4 us run of the function deck at tt took 37,000 Newton iterations in 65.7 s against 31,918 in
46.9 s on the driver of b968f4f (ngspice's rusage, one run each, nothing else running). The whole `.ci/run` of
d615fd2 on a clean clone, with an empty HOME and eight simulations at once, took 42 min wall and 224 CPU-minutes
(13,332 s user, 121 s system); its stress faults did not run, because signoff holds them while oxide_stress misses at
ff_hot. Its largest parts, as the run folders' times read: startup 2,607 s, steady 2,330 s, nonoverlap 2,119 s,
function 1,426 s, model 1,118 s, switch 891 s, offset 506 s, stress 486 s, and the stage configuration's steady bench
479 s.

Part of that is the machine and not the work. The function bench at tt (`signoff sim`, one thread) took 293
CPU-seconds alone, 281 to 299 with four copies at once, and in the eight-at-once CI run about 475 (1,426 s for its
three corners). Eight simulations at once cost about 1.6 times the CPU of four for little more throughput, so
`make test` gives signoff at most four cores (`-j`, or the machine's cores where it has fewer). The whole `.ci/run` of 40665a4 run
that way took 57 min 41 s wall and 204 CPU-minutes (12,135 s user, 112 s system), still over the 150 allowed, so the
rest of the excess is the simulations' own cost (the non-overlap bench alone took 2,043 CPU-seconds).

## Device bypass, a one-period switch bench and faults at the typical corner

ngspice's option `bypass=1` (off by default) reuses a device's last evaluation when its terminal voltages have moved
less than the convergence tolerances. Most of a whole-core run's time is device evaluation: in a non-overlap run at
tt, 15.1 of 20.7 s of transient analysis went to loading the matrix, against 2.5 s to factoring it (ngspice's
rusage). Runs with and without it, `signoff sim` on the circuit of 56567fc (extracted stage):

| Bench | Corner | Without bypass | With bypass | CPU-seconds without / with |
|---|---|---|---|---|
| function | tt | margin 141.55 mV, 9.3604 uW | margin 141.55 mV, 9.3531 uW | 339 / 276 (both runs at once, beside two switch runs) |
| nonoverlap, no mismatch | tt | 4.775 ns | 4.846 ns | 46.8 / 39.1 (each with one other run) |
| nonoverlap, no mismatch | ff_hot | 3.8125 ns | 3.8261 ns | |
| startup | tt | 28.14856 us | 28.14856 us | |
| stress, restart 0 | tt | 1.9476 V | 1.9373 V | |
| stress, restart 0 | ff_hot | 2.1246 V | 2.1179 V | |

The stress bench read 10 mV lower with bypass, on the side that flatters a maximum, so it runs without it. The
function, startup, steady (and so the model's agreement run), offset, non-overlap and switch decks use it. The whole
run of a88969f (below) against that of 40665a4, which had neither bypass nor the one-period switch bench: every
function margin within 0.01 mV; startup 28.149 us at tt and ss_cold both times, 29.898 against 30.023 us at ff_hot;
Vout1 in the steady bench within 2.6 mV (ff_hot, Vin 0.6 V) and efficiency within 0.1 points; digital power 9.353
against 9.360 uW; comparator offset sigma 6.434 against 6.487 mV; single non-overlap gaps within 0.13 ns and the
smallest of the 60 3.3317 against 3.3145 ns; model agreement 3.94 to 5.38 mV against 4.48 to 5.51 mV (the model's
switch curves and its transistor run both changed). The switch bench with bypass, against the same bench without
it in the run of a88969f: every resistance within 0.15%, the worst figures equal (984.49, 2188.0 and 467.96 Ohm).

The switch bench ran two clock periods at each point and read the second. At the operating point every switch is
off and every bootstrap capacitor holds vdd, as its off time leaves it (the charge device pulls the boost node to
vdd while the gate is low, and the base device holds the base at vss), so one period from the operating point
reads the same: against the two-period runs of 40665a4, the worst resistances were equal at all three corners and
every point of the curves agreed within 0.2% (bin at 0.80 V, ss_cold). The one-period runs took 182 to 192
CPU-seconds a corner; a two-period run at tt, beside the one-period run at tt, took 335. The model
bench runs the same deck at reltol 1e-3.

Each [[fault]] simulates its row alone at the row's corners. The bootstrap capacitor fault was aimed at
switch_resistance and ran the switch bench at three corners (1,424 CPU-seconds in the run of 40665a4), and the two
stress faults ran six stress runs each (about 775 s each) only to learn that oxide_stress fails without them at
ff_hot. The configuration now holds the same two figures at the typical corner as rows of their own,
switch_resistance_typical and oxide_stress_typical, as the specification does for function, and the three faults aim
there. switch_resistance_typical caught the capacitor fault at 35.3 kOhm, and oxide_stress_typical caught the
reference fault at 1.986 V (restart 0), which oxide_stress could not while it misses at ff_hot. The wrong-plate fault
stays a listed miss at 1.978 V.

Tried on the non-overlap bench and left out: reltol 1e-3 (all 60 runs took 1,679 against 2,043 CPU-seconds, but the
smallest gap read 2.767 against 3.31 ns), a largest step of 2 or 5 ns instead of 1 ns (4% and 12% fewer Newton
iterations, gaps moved by up to 0.1 ns), the Gear method (34% more iterations) and abstol 1e-10 (no fewer
iterations). In the steady bench a window right after the strobe stops (8.2 to 10.2 us instead of 10 to 12 us)
read efficiency 3.3 points lower at ff_hot and 1.2 lower at tt, so the window keeps its 1.9 us after the strobe.

The model bench with device bypass in the switch deck (`signoff sim signoff/gamut_rail.toml model --corner tt`, on
e834836): model_agreement 5.384 mV and comparator_trip 0.806 mV at tt, as in the run of a88969f without it.

### How far CPU time on this machine can be trusted

CPU time here moves with the machine more than with the work. The non-overlap deck of one mismatch sample (tt,
sample 1, the deck that `signoff sim ... nonoverlap --corner tt` writes, 1,343 accepted timepoints a mode) took
17.3 to 36.1 CPU-seconds alone within one hour of this session, the same deck each time. Run one, two and four at
once, in turns, it took 25.6 to 31.3 s alone, 24.1 to 30.0 s two at once and 29.2 to 36.8 s four at once, so at
four or fewer the number at once is lost in that spread, and no hardware counter can be read on this machine
(`perf stat` reports instructions and cycles as not supported). Each whole-run figure below therefore comes with
the time of that deck alone, taken just before and just after the run.

### The whole run of 89ed46c

The whole `.ci/run` of 89ed46c on a clean clone (device bypass in six decks, the one-period switch bench, the faults
at the typical corner), with an empty HOME, at most four simulations at once and nothing else running: green, 51 min
15 s wall and 191.3 CPU-minutes (11,366 s user, 114 s system). The lone non-overlap deck above took 21.4 and 27.9
CPU-seconds just before it and 27.1 and 27.3 just after. Its parts, as the run folders' times read (seconds, which at
four at once stand for CPU-seconds): nonoverlap 2,442 (60 runs), startup 1,947, steady 1,909, model 1,037, function
878, stress 677, the stage configuration's steady 602, switch 572, offset 323, flow 55, logic 10, and the faults
1,022 (router 365, bootstrap reference 249, wrong plate 241, bootstrap capacitor 159, logic 8). The run of a88969f
took 188.6 CPU-minutes by the same measure, and that of 40665a4 204.

Against 40665a4 the work itself shrank: the faults from about 3,300 to 1,022 CPU-seconds and the switch bench from
1,424 to 572, and the function bench by a fifth in a run beside others. The benches that did not change (stress,
nonoverlap, the stage's steady) took 15 to 25% more than in the run of 40665a4, which is the machine. At the speed of
the fastest lone run seen here (17.3 s for the deck above) the same work would take about 122 CPU-minutes, and at that
of the run's own neighbourhood (27 s) it took 191. The rest of the cost is the circuit: every whole-core bench runs
the driver's 446 transistors at three corners. The cuts tried beyond those that went in moved a figure (listed above)
or would drop what a bench covers: stopping the offset bench at its trip would save about half of its 323 s but
lose its reading of above 5.5 us after the strobe stops, over the 40 mismatch samples, which the design review's
finding on the stale latch cites.

The whole `.ci/run` of f1c1b9b, after the review's mends (no figure moved: its table equals that of 89ed46c), took
47 min 34 s wall and 177.0 CPU-minutes (10,504 s user, 114 s system); the lone non-overlap deck took 20.8 and 20.7
CPU-seconds just after it, against 27 s around the run of 89ed46c.

## Cost of the gate levels and the start wait

The whole run of c3ca95c took 225.7 CPU-minutes against 177 for f1c1b9b, with the reference deck at 35.5 to 43.5 s
against 20.7 s then. The reference deck now holds the new driver and clock generator, so it is not the same work as
in that measurement, and the rise cannot be split into machine speed and work from these figures. What the work
itself added: the stress bench now runs three cases over 4, 4 and 2 us instead of
two over 3 us (959 s against 677), the startup bench counts from the enable edge and runs the 1.75 us start wait
(2,574 s against 1,947), and the driver has 468 transistors against 446, the clock generator 419 against 359
(the start wait's three flip-flops). The non-overlap bench fell from 2,442 to 2,100 s. No setting was changed.

