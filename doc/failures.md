# Design failures

Each entry is a failure met while designing, with its cause and its fix.

## Switch dead zone at ss_cold

The first cut of the power stage (plain transmission gates, tin 6/6 um, bin 4/6 um) met 2 kOhm at tt and ff_hot, but
at ss_cold, 1.62 V the switch bench gave 16.3 kOhm for tin and 7.0 kOhm for bin near 0.9 V. Both devices are near
threshold there with body effect. Widening alone would take about 70 um a switch and cost several uW of gate drive at
2 MHz. Fix still open: the constant-Vgs bootstrap on the tin and bin NMOS.

## Function bench ran its transient twice

A deck with `.tran` in the netlist and `run` in its `.control` block runs the transient again in batch mode after the
block ends, and the second pass prints its parameter measures as failed. Fix: the block ends with `quit`, and the
Vin check takes its own `meas` inside the block.

## Comparator decided with the wrong polarity

The latch was first set from the wrong StrongARM output. With a PMOS input pair the side whose gate is lower carries
more current, so when inp is above inn it is the inn side that rises. Fix: the two inverters into the latch were
swapped.

## Clear timer of the comparator tripped within one low phase

The long PMOS stack was expected to set the delay by itself, but in saturation its inner nodes sit near vdd and the
timer node reached 1.4 V in 250 ns. Fix: a 55 fF MIM cap on the node, so that the stack acts as a current source into
it, and forty devices in series instead of twenty, which brought the current from 63 nA to about 20 nA.

## Long PMOS devices failed the model check at ss

A 0.42/20 um pfet_01v8 falls into a model bin whose pclm goes negative at the ss corner. Fix: the timer stack uses
7.8 um devices.

## Comparator decisions wrong at the default reltol

With ngspice's default reltol the latch resolved its small starting imbalance too coarsely. The nominal trip came
out 25 mV low and one mismatch sample tripped 50 mV low. Fix: the offset and comparator benches set reltol to 1e-4.
The core benches keep the default, because their decisions are taken with Vout1 at least 60 mV from the threshold.

## Co-simulation library had an empty name

`ngspice vlnggen` names its output after the first `.v` file among its arguments, and with SystemVerilog sources
alone it wrote `.so`. It also exits 0 when Verilator fails. Fix: the make rule renames the library, and its last step
fails when the library is missing, which stops make on a broken build.

## Startup bench measures out of order

The first startup deck used `.meas` windows that start at another measure's result (`from='t_done + 1u'`), which
ngspice can't evaluate at parse time, and the run stopped with a fatal error. Fix: those measures are taken inside the
`.control` block after the run, with the times passed as vectors.

## Planted fault voided its own run

The first planted router fault (feeds swapped between the two outputs) shorted the rails through the stage and
pulled Vin down to 0.55 V, so the run was void rather than failed, and a void run catches nothing. Fix: the planted
fault is now a polarity slip on the series links, which opens the charge path and fails the window by 35 mV while Vin
stays within 10 mV of its target.

## Dead-time cell limited by a long channel gave almost no delay

A long NFET with its gate at vdd as the current limiter of the delay cell gave 0.05 to 0.15 ns instead of several ns,
because its large channel charge fed the slow node at once. Fix: the cell is starved through mirror transistors
biased near threshold, where the channel holds little charge.

## Dead time spread too far over the corners

A PMOS current source for the delay bias spread the dead time by about 2.3 times from ss_cold to ff_hot, because its
current rose steeply with supply and process. Fix: a stack of 22 long NFETs with their gates at vdd feeds a PMOS
diode, which gives about 1.9 times over the corners (4.2 to 7.9 ns).

## Dead time moved with limiter length

The delay grew 40% when the limiter went from 0.5 to 0.6 um, and fell with large copy counts. The mirror's diode and
limiter had different lengths, so their ratio moved with the corner, and a large drain node shared its charge with
the slow node. Fix: matched 0.42/0.5 units, with the switch at the supply and the limiter next to the slow node.

## Dead-time mismatch of 30%

The bias diode was one small device and the limiters were written with m=8, which share one mismatch draw in
simulation. Fix: a 3 x 3 array of diode units and eight separate limiter transistors, which gave 8 to 9% sigma in a
30-seed run of one phase cell.

## Clock generator miscounted at ff_hot inside the core

In the steady bench at ff_hot, Vin 0.8 V and div_sel 2, clk_logic and the strobe ran at 375 ns instead of 500 ns,
the ring at three input clocks instead of four, and the comparator returned eight below decisions with Vout1 at
1.17 V, so the rule picked 1 MHz. The clock generator alone gave 500 ns at the same corner, and the same core run
with reltol 1e-4 gave 500 ns, 2 us phases and eight above decisions. The cause is ngspice's default reltol of 1e-3,
which is too coarse for the transmission-gate flip-flops with their starved keepers and for the comparator's latch.
A configuration with every bench at reltol 1e-4 was tried. It roughly doubled the run time, so that the startup bench
ran past its 40-minute limit under a loaded machine, and it was taken back out. The benches still run at the default,
the comparator's own benches excepted, and the ff_hot pick at Vin 0.8 V stays at 1 MHz. This is listed as pending
until the runs are made cheaper and the tighter reltol fits in CI.

## Steady bench could not find its kit cell

The steady command's own decks instantiate sky130_fd_sc_hd__buf_1 as the logic's input load, but the netlist that
signoff hands a command bench holds only the cells the bench lists, so ngspice stopped on an unknown subcircuit.
Fix: the bench lists the kit cell among its cells.

## Startup draw chosen by a ternary of two functions

`.param idraw={vin < 0.7 ? draw_high(...) : draw_normal(...)}` expanded only one of the two `.func` calls, and the
run stopped on an undefined parameter. Fix: each draw is its own parameter and the ternary picks between them.

## Startup figure read its own edge

The first version of the hold check took the minimum of done and Vout1 from the ready time itself. That minimum
includes the sample just before the crossing, so done read 0.69 V and the run reported that done had fallen, which
made ready_us the whole run (69 us at tt). Fix: the minimum starts 50 ns after the ready time, past the edge.

## Startup bench too slow at reltol 1e-4

At reltol 1e-4 with KLU the 70 us startup run took 17.5 CPU-minutes at tt, more than the whole-CI budget allows at
three corners. Most of the cost is the calibration at 2 MHz, before done. Fix: the run ends at 56 us at Vin 0.8 V,
which still leaves the ready time of the row (50 us) and at least 6 us of hold after it, and 14.9 CPU-minutes at
tt. Runs at low Vin, where the logic takes the longer High path, end at 90 us.

## Switch dead zone at ss_cold, closed

The planned fix landed as a constant-Vgs bootstrap on the tin and bin NMOS (a 102 fF MIM cap per gate in the
driver, the gate lifted to about vin + 0.85 vdd while on), with tout1's PMOS widened from 10 to 16 um. The worst
switch at ss_cold went from 16.3 kOhm to 2.32 kOhm (tout1 at 1.05 V). Three steps were needed: the first
bootstrap cell, the tout1 width, and a trim of the tin and bin widths to win back efficiency at ff_hot.

## Bootstrap cap's bottom node floated at turn-on

The pull-down of the cap's bottom node released before the input device drove it, while the cap was already
feeding the gate, so the node fell to -0.5 V and put 2.5 V across one PMOS at ff_hot. Fix: a 0.6 um assist NMOS,
gated by the on signal, drives the node from vin. 0.42 um still dipped 75 mV.

## Turn-off crowbar of the bootstrap from vin

The input device, gated by the boosted gate, is still on while the pull-down fires, so charge ran from vin to
ground at every turn-off. A weaker pull-down cut that charge but cost more from vdd. Fix: a minimum-width input
device, which brought the loss from 39 to 23.5 fC a cycle.

## Router fault patch lost its context

The driver lines around the series links changed with the bootstrap, so the planted router fault no longer
applied cleanly. Fix: the patch was regenerated against the new driver; it still fails function_typical at tt
(-35.7 mV with Vin at 0.810 V).

## Magic found no MIM in a unit subcell

Magic builds the MIM device from metal3 and capm of one cell. With metal3 in the parent and capm in the unit cell
it flagged all 88,000 via3 shapes. Fix: the units are drawn flat in the quadrant cell.

## PMOS gate contact too close to p-diffusion

Magic's rules need 0.235 um between a poly contact and p-diffusion (licon.9 with psdm.5a), which the KLayout deck
does not check. The first drawing had 0.19 um. Fix: 0.235 um on every PMOS.

## Series links not mirror-symmetric

The two levels of series links had different neighbours, so t1 and t2 coupled 8.0 fF to vout2 against 4.8 fF for
t0 and t3. Fix: a vss track on either side of the link pair. The four capacitors now agree within 0.01 fF.

## Magic crashed at random in its MIM check

With a 0.2 um metal3 margin around capm, about one DRC run in four crashed (signal 11) in Magic 8.3.629's capm.11
check. Fix: a 1.5 um margin, past the rule's 1.34 um reach. It costs about 9 fF on each bottom plate, and 40
DRC runs after it gave no crash.

## Estimated and extracted bottom plates counted twice

The core still included the estimated 0.70 pF plate loads while the extracted stage brought its own 0.70 pF, so
the first runs on the drawn stage read low. Fix: the estimated loads of the stage's own nodes are out of
`netlist/wire_loads.spice`, and the phase lines and driver-to-gate runs, which lie outside the stage, stay.

## Counter miscount at ff_hot, the cause

The input counter's flip-flops ran from ckb, made by a slow 0.42/0.5 inverter, and from ck one inverter later, so
at every edge of clk_in both transmission gates of a flip-flop conducted for a moment. Inside the core at ff_hot and
the default reltol, the solver crossed the falling edge in two steps of about 0.7 ns, the held slave node of A was
written half way, and its 20 nA keeper let it settle the wrong way. Alone at reltol 1e-5 with a 20 ps step, the
same overlap still moved the held node by 90 mV with 2 ns edges and 300 mV with 16 ns edges, so this was a race of
the circuit. Fix: an interlocked two-phase clock for every counter and ring flip-flop, and a Johnson counter on the
same phases. It counts right at tt, ss_cold and ff_hot at the default reltol and at 1e-4.

## First two-phase clock cost 0.4 uW more

Extra feedback inverters and ring masters on an ungated clock raised the clock generator's power at tt. Fix: the
interlock taps the phase lines themselves, the Johnson counter runs at clk_in / 4 without keepers, and the tick
latch is gone. The mended generator takes 2.47 uW at 2 MHz at tt against 2.51 uW before.

## Crowbar current at ff_hot in the two-phase clock

The 2 ns edges of clk_in drive the interlock's NOR and NAND directly, which cost 0.3 uW at ff_hot. Fix: the clk_in
devices are 0.5 um long.

## Non-overlap bench loops

After `reset` and a second `run` the first run's vectors are gone, and a failed first `meas` left a loop without
an end. Fix: results are kept in variables, the vector is set before the loop, and the measures that end a loop are
listed in the bench's may_fail.

## Switch bench crawled under KLU on the extracted stage

With the extracted stage, the switch bench's zero-volt current probes and KLU, one 1 us step took minutes and the
bench ran past 25 CPU-minutes a corner in CI, where the default solver takes 14 s a step (2 min 46 s for the whole
bench at tt). Fix: the switch bench uses the default solver. The other transient decks keep KLU, which was faster
on the startup bench (181 s against 250 s for its first 4 us).

## Light rise run missed its case

The light rise bench sized its first light for the High draw at 0.65 V. While the logic tried Normal, the draw was
lower, Vin climbed to 0.81 V and the logic kept Normal, so the High case was never reached. Fix: the first light is
sized for the Normal draw. Not rerun yet.

## Comparator bench read a latch glitch as its trip

At ss and 0 C a decision takes about 35 ns, and with a 20 ns largest step ngspice let the set-reset latch flip to
above within one long step while both of its inputs were idle. The real below decision reset it about 14 ns later,
but the bench took the first rising edge of above as the trip, so the trip read 25.2 mV low at ss with fast
passives and 7.2 mV low at ss_cold. The same step made copy b's delay read 17.7 ns at ff cold 1.62 V against
22.5 ns with fine steps. Fix: the comparator bench runs with a 1 ns largest step, and both trip benches read above
just before the next strobe edge, as the logic does, so a glitch inside a decision is never taken for one. The
steady bench and the logic read each decision after the strobe's high half, so they never saw the glitch.

## Startup bench ran at a truncation tolerance seven times tighter

With any XSPICE instance in a deck, ngspice takes its truncation tolerance from xtrtol (default 1) instead of trtol
(default 7). The startup bench, whose logic runs through d_cosim, therefore took 2.3 times the timepoints of the
same core without the logic (36,831 against 16,109 over its first 10 us at tt). Fix: the startup bench sets
xtrtol=7, the tolerance of every other bench. Its figures did not move (`doc/simulation.md`).

## Light rise ran at the corner's Vin

The rerun with the first light sized for the Normal draw kept Normal again, at Vin 0.80 V. signoff writes each
corner's parameters after the deck's own, so the corner's vin of 0.8 V replaced the bench's 0.65 V for both the
light and the initial condition. Fix: `make light-rise` runs the bench at the point vin=0.65, as the steady and
startup benches get their Vin.

## Picks table found no result at Vin 1.0 V

`make picks` matched each printed line by the text `vin=1`, but a startup sweep run by hand with `--at vin=1.0`
prints `vin=1.0`, so the three points at 1.0 V read as misses. Fix: the reader compares the printed Vin as a number.

## Model missed the driver's leakage at ff_hot

The first model bench took the driver's gate drive as energy per cycle times f, from its power at 2 MHz. At ff_hot
the model's digital power came out 4.5 uW against 6.2 uW in the transistors and its efficiency 68.1% against 62.3%,
while tt and ss_cold agreed within a point. The driver's power at 2, 1 and 0.5 MHz (9.13, 5.65 and 3.88 uW) shows a
static part of about 2.2 uW, leakage at 70 C. Fix: the model bench takes static power and energy per cycle from the
Normal runs of the supply bench, and the model then gave 63.0% at ff_hot.

## Fast-switching limit from farad capacitors lost every digit

The first fast-switching limit made the capacitors stiff with 1 F each. The one-period map then sat within 1e-8 of
identity, and the periodic solution gave Vout1 of 0.58 V in High at Vin 0.6 V. Fix: 1 uF capacitors at 100 kHz,
which stay stiff within 0.1% and keep the map well conditioned. The tests hold the limit to the hand results of
2.75 R (Normal) and 3 R (High).

## Reset test read unknown outputs with force_en floating

The logic bench's reset test counted 6 unknown output bits: with force_en at X, the override multiplexer passed the
X to mode and both freq bits at both checks, and a generic-gate netlist of the RTL agreed. Fix: the override is
gated by rst_n, so the outputs show the reset setting during reset whatever the force pins do.

## Flow failed setup by 231 ns after the override was gated

Gating the override with rst_n made a combinational path from rst_n to mode and freq. The SDC's 20 ns bound on
rst_n then met the 250 ns output delay on that path, and the slack read -231 ns at both corners. The path has no
relation to clk, because those outputs change only with enable, which also holds the ring in reset. Fix: a false
path from rst_n to the outputs, with its reason in the SDC. The slack came back to 0.78 ns (slow) and 0.21 ns (fast).

## Shorter function window let the router fault through

To save CPU time the function bench was moved to average from 4 to 8 us instead of 8 to 12 us. Its figures at tt
hardly moved (window margin 139.30 against 139.59 mV), but in CI the planted router fault, which leaves every series
link open in Normal, was no longer caught. The rails start precharged and only drift away from their windows once no
charge reaches them, and 4 us was not long enough for them to leave. Fix: the bench went back to 8 to 12 us, so
that a dead charge path shows.

## Oxide stress at enable: bootstrapped gates against a plate held down by inrush

A review of the netlists found that enabling the converter overstressed the power stage, and the stress bench
(`benches/stress.sp`, a 2 ns largest step) confirmed it on the design before this change: 2.30 V gate to plate on
bin 3 at ff_hot from discharged outputs at Vin 1.0 V, 2.09 V at tt, and 2.12 V on the off ser and bin PMOS after a
High pick at Vin 0.65 V at ff_hot, with bottom plates down to -0.24 V. Three causes stood out. The tin and bin
bootstraps held their gates at vin + 0.85 vdd while an inrush held the plate far below vin. A series pair that
closed across Vin with more than Vin stored drove a bottom plate below ground. And while Vout1 was still below Vin,
a capacitor in role 1 was charged backwards, so in role 2 its grounded bottom plate put its top plate below
ground.

Each attempt was run through the stress bench at tt, ss_cold and ff_hot in both cases (enable rose 0.3 us into the
start-up case before attempt 2, and after the 1 us minimum low time from then on). The figures are the worst
gate-to-terminal voltage, start-up / restart, on the schematic driver around the extracted stage.

| Attempt | Change | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| before | | 2.086 / not run | not run | 2.302 / 2.125 |
| 1 | bootstraps referenced to their own plate; tin closes about 1 ns after its phase's bgnd and ser; ser closes while enable is low, so that each pair of capacitors empties around its own loop | 2.080 / void | 1.922 / 1.904 | 2.238 / not run |
| 2 | while enable is low, after the capacitors have emptied, every tin and tout1 closes, which brings Vout1 to Vin before the first phase | 2.074 / 1.865 | 1.872 / 1.714 | 2.254 / 2.039 |
| 3 | bgnd widened from 2 to 6 um, to cut the IR drop that pulls a grounded bottom plate down while its capacitor feeds Vout2 | 2.030 / 1.874 | 1.875 / 1.713 | 2.184 / 2.040 |
| 4 | tout2 closes about 1 ns after its phase starts, once bgnd, which opens for the dead time between roles 2 and 3, is on again | 1.986 / not run | not run | 2.168 / not run |
| 5 | bgnd widened to 10 um | 1.943 / 1.890 | 1.746 / 1.724 | 2.128 / 2.060 |
| 6 | ser closes about 2 ns after its phase starts, after tin, so that the link's current flows into the grounded pair | 1.967 / 1.891 | 1.757 / 1.724 | 2.159 / 2.054 |

| 7 | the delays of attempts 1, 4 and 6 replaced by interlocks on bgnd's own gate: tout2 waits for bgnd, and in High tin waits for it too | 1.948 / 1.867 | 1.746 / 1.697 | 2.125 / 2.042 |
| 8 | a latch holds bgnd through the dead time between roles 2 and 3, and tout2 no longer waits for bgnd | 1.945 / 1.867 | 1.746 / 1.697 | 2.193 / 2.044 |
| 9 | the latch of attempt 8 with tout2 waiting for bgnd again | 1.948 / not run | not run | 2.125 / not run |

Attempt 6 made tt worse and did not move the dip in every cycle, so it was taken back. Attempt 7 came from a
whole signoff run of attempt 5, where digital_power read 10.03 uW at tt against its limit of 10 uW (8.13 uW
before). Each rising-edge delay (two 0.42/1 um inverters into a NAND) costs about 0.24 uW at 2 MHz in gate charge
and crowbar current, and eight of them ran every cycle. The interlocks order the same edges with three small gates
a lane, and only the enable-low sequence keeps its delays, which switch once per enable. That gave 9.36 uW in the function
bench at tt. bgnd at 10 um still swung its gate twice a cycle, once more for the dead time between roles 2 and 3,
so attempt 8 holds it through that gap with a latch, which gave 8.92 uW. Without the tout2 interlock the first dump
at ff_hot reached -0.21 V, so attempt 9 kept both. In the whole .ci/run of attempt 9 (commit bbd132a, clean clone)
the non-overlap bench then gave no value in 58 of its 60 runs, because it expects four switch boundaries on every
bottom plate in its window, and the held bgnd leaves three. There was no time left in the session to teach the bench
the new sequence, so the latch was taken back and the design is attempt 7, at 9.36 uW. That run also showed that
signoff holds a fault on oxide_stress open while the row misses at ff_hot, so both stress faults are on the pending
list.

The first attempt also emptied the capacitors through bgnd. That grounded each series loop, and the discharge
current through bgnd pulled bottom plates to -0.25 V at the fall of enable, so bgnd was taken out of the emptying.
Starting the restart case with enable high let the clock generator's operating point come up with every phase high,
which shorted the rails at t = 0 (the void run of attempt 1 at tt; the restart figures of attempt 1 come from that
form of the bench). The case now starts with enable low, as after any fall, and the ring leaves reset only after
enable rises.

What remains is bottom plates below ground. In role 3 the capacitor feeds Vout2 with its bottom plate grounded
through bgnd, and the first dump into a discharged Vout2 pulled b_i to -0.19 V before bgnd went to 10 um and to
-0.14 V after. Later cycles dip about 26 mV at 6 um and still 26 mV at 10 um. A saved trace at ff_hot
shows why: the dip comes when bgnd opens at the end of role 3, and the bottom plate then floats at about -17 mV
through the dead time. That is bgnd's own charge injection at turn-off, which grows with its width, so widening bgnd
cut the first dump but not this dip. A slower falling edge on bgnd's gate would leave a few millivolts of it, still
below ground, and was not tried.
At ff_hot every gate that is off or on at vdd sits at 1.98 V, the limit itself, so any dip below ground exceeds it
there, and the row stays open at that corner. At ff_hot the worst device after attempt 5 is the tin bootstrap as it
releases at the rise of enable, with its gate 2.13 V over its base for a few hundred picoseconds, which was not
chased further.

A scratch copy of the stress bench at ff_hot, restart case, on the driver of attempt 7 also saved bgnd's, ser's and
bin's gates on capacitor 0 (no circuit change, so it is analysis and not a tenth attempt). Two things keep the row
out of reach at that corner in this topology, not only the dips. The gates themselves are kicked above vdd: the off
ser PMOS gate reached 2.025 V with vdd at 1.979 V, so its 2.042 V came from 45 mV of overshoot and 17 mV of dip,
and bgnd's gate reached 1.999 V over a plate at 0 V. Each is held by a minimum inverter, and the switch's own
overlap capacitance couples the plate's steps into it. And an NMOS switch with its gate at vdd that carries current
out of ground, as bgnd does in every role 3 while its capacitor feeds Vout2, holds its drain I·R below ground, so its
gate-to-drain voltage passes vdd whatever bgnd's width or edge. With vdd at 1.98 V, the limit itself, meeting the row
at ff_hot needs the switches on the bottom plates driven from rails below vdd (bgnd's gate from Vout1, bin's PMOS gate
from vin, ser's token PMOS removed) and gate drivers stiff enough to hold their nodes at the rail. That is a change
of the stage's and driver's ports and of the drawn stage, and it was not built in this session.

## Fastest-decision bench read a refilled clear timer

The first form of the comparator's fastest-decision bench measured from the second strobe. Its operating point left
the 40-device clear-timer stack charged, and after the first strobe emptied the timer, that stored charge refilled it
within 250 ns at ff, 0 C. The clear then held above low into the first measured decision. Fix: the bench runs two
unmeasured strobes and measures edges 2 to 5. No figure moved by more than 1 ps, so this was the bench's start-up,
not the circuit.

## Planted bootstrap fault on the wrong plate was not caught

The first planted fault for the plate-referenced bootstraps tied each bin bootstrap to its top plate t_i instead of
b_i. On a patched copy the stress bench read 1.978 V (restart 0) and 1.960 V (restart 1) at tt and 1.785 V at
ss_cold, just under the 1.98 V limit, because the gate rises only by the capacitor's voltage, about 0.45 V, over its
proper level, and at ff_hot the row already fails without the fault. It stays in the configuration as a listed miss
on the pending list. A second fault, the core still tying the bootstrap references to vin as before the repair, read
2.041 V at tt from discharged outputs and is caught.

## Precharged benches lost their precharge to the enable-low state

Once enable low started emptying the capacitors and tying Vout1 to vin, the function and steady benches, which hold
enable low for 40 ns at the start only to reset the ring, lost much of their precharge in that time, and in the
operating point before it. The steady bench then voided its High runs at Vin 0.6 V: Vin averaged 0.5735 V at tt and
0.5481 V at ff_hot against 0.6 V, because the converter was still recharging its rails in the window. Fix: those
benches raise enable after 1 ns and hold the driver's enable-low sequence at its start in the operating point
(`.ic` on its delay nodes), so they start from the state they precharge, as a converter that has been running
would. The steady bench then read Vin 0.5939 V at tt and 0.5871 V at ff_hot.

## A fault aimed at the function row was not caught

To save the switch bench's three corners, the bootstrap capacitor fault was first aimed at function_typical
instead of switch_resistance. On a patched copy the function bench at tt still read a window margin of 100.9 mV: a
bootstrap capacitor too small to hold the tin and bin gates raises their resistance to about 35 kOhm, but at 2 MHz
with 10 and 5 uA loads the outputs stay inside their windows. Fix: the fault aims at switch_resistance_typical, the
switch figure at tt alone, which caught it at 35,277 Ohm in the whole run of 89ed46c.

## Device bypass read the stress figure low

With ngspice's `bypass=1` the stress bench read 1.9373 V against 1.9476 V at tt and 2.1179 V against 2.1246 V at
ff_hot (restart 0), lower on the side that flatters a maximum, where the other decks moved by at most 0.15% of their
figures. The cause was not traced. Fix: the stress deck runs without bypass (`doc/simulation.md`).

## Model corner files left on an older driver

`model/corners/*.toml`, which the logic bench and the datasheet's plots read, were generated on commit 12faa5d and
not again after the stress work enlarged the driver, so they held a drive energy of 2.62 pJ a cycle at tt against
the current driver's 3.19 pJ and a static power of 2.13 uW at ff_hot against 2.59 uW. Cause: `make model-corners`
is a record outside CI, and nothing compares its files with the model bench that CI runs. Fix: regenerated on
89ed46c; the logic bench gave 0 failures of 152 and its planted fault 135 failures with them.


## Gate levels below vdd: the bootstraps' turn-on on vgate

The driver was rebuilt with the gate levels below vdd: bgnd's on level and ser's PMOS off level from vgate, bin's
PMOS off level from vin, ser's NMOS closing late, and the interlocks reading a vdd-level copy of bgnd's command.
Each attempt below ran the stress bench's three cases at ff_hot (and tt where noted) with `signoff sim`, on the
schematic driver around the extracted stage. Figures are the worst pair, case 0 / case 1 / case 2.

| Attempt | Change | tt | ff_hot |
|---|---|---|---|
| 10 | every device of the bootstrap that faces base or hold driven from vgate, hold released through two PMOS in series, base returned to vss by a weak device so that the gate reaches its plate first | 2.220 / 2.214 / 2.282 | not read / 2.468 / 2.560 |
| 11 | the old bootstrap, with only the kick and assist devices on a copy of on at vgate | not run | 2.439 / 2.426 / 2.436 |
| 12 | the old bootstrap unchanged, and the interlock copy of bgnd's command given a weak pull-up so that it rises as late as the loaded gate | 1.867 / 1.867 / 1.943 | see the pending list / 2.042 / 2.120 |
| 13 | attempt 11 with the late copy of attempt 12 and the two-device release | not run / not run / 2.279 | not run / not run / 2.557 |

Attempt 10 failed because the weak base device lost against the input device, whose gate is the boosted gate
itself, so after turn-off the gate stayed high for tens of nanoseconds and hold never rose. Attempts 11 and 13
failed the other way round. With kick and assist both on the vgate copy, base reached the plate before hold had
fallen, so the cap lifted its top above vdd while the switch gate was still at vss, and the charge device saw
2.44 to 2.56 V between its gate and source. In attempt 11 tin also closed in High while its top plate was still
coming down from 2 Vin, because the unloaded copy of bgnd's command rose well before bgnd conducted. The design is
attempt 12. It meets the row at tt and ss_cold in all three cases, and at ff_hot the bin bootstrap's turn-on
signal at vdd against base (2.120 V, case 2) and the tin bootstrap's hold against its gate while base is kicked
below the plate (2.042 V, case 1) remain. Holding base to its plate through the kick needs the turn-on to be
ordered inside the cell (hold down, then base to the plate), which was not built in this session.

After the run of commit 82f454d the bootstrap's turn-on was ordered as that run had asked, in ten more attempts
on a scratch branch, each run through the stress bench's three cases at ff_hot with `signoff sim` (schematic
driver, extracted stage). Figures are case 0 / case 1 / case 2.

| Attempt | Change | ff_hot |
|---|---|---|
| 14 | kick on a vgate copy of on, the assist two vgate inverters later, base held at vss by a 2 um device until then, hold released through two PMOS in series | 2.335 / 2.332 / 2.345 |
| 15 | as 14, but kick and release back on the vdd-level on | 2.22 (case 2, on against a kicked base) |
| 16 | as 14, with the router giving on_low at vgate in step with off, and the assist and base devices later | not read / 2.200 / 2.183 |
| 17 | as 16, both release devices on on_low, and off falling slowly | 2.122 / 2.123 / 2.109 |
| 18 | off taken from the router instead of an inverter in the cell, kick 1 um | 2.170 / 2.172 / 2.169 |
| 19 | as 18, kick back to 0.42 um and a 0.84/0.5 um MOS load on hold | not read / not read / 2.109 |
| 20 | a second discharge device on the slowly falling off_low | 2.180 / 2.092 / 2.079 |
| 21 | the second discharge device taken out, the first cut to 0.6 um | 2.082 / 2.084 / 2.087 |
| 22 | on_low's gate made faster and off's slower, so they cross together | 2.088 / see below / 2.091 |
| 23 | as 22, with a latch that holds bgnd through the dead time between roles 2 and 3 | 2.088 / 2.088 / 2.098, and 1.904 / 1.907 / 1.916 at tt |

Each step moved the worst pair without removing it. With vdd at 1.98 V, the limit itself, every device whose gate
sits at one rail while a terminal sits at the other reads over the limit at the first overshoot, and the cell
has several of them while the switch is off (hold against the gate through the pass device, the cap top against
the gate through the charge device, and off against base and mid through the discharge device). The best form,
attempt 21, gained 38 mV over attempt 12 and cost 64 more devices and about 0.6 uW more digital power at tt
(9.92 against 9.32 uW in the function bench, with the latch of attempt 23), close to digital_power's 10 uW, so
the design keeps attempt 12. In attempt 22 case 1 the first form of the latch also let bgnd close during the
start-up sequence, and ser 1 read 2.22 V, which is why run low clears the latches.

A latch that held bgnd through the dead time between roles 2 and 3 (and, in High, between roles 3 and 0) was also
tried on the kept driver, to save about 0.4 uW of digital power. The non-overlap bench without mismatch read 4.74 ns
at tt and 4.40 ns at ss_cold, but 0.386 ns at ff_hot, where bgnd_0 opened and closed again inside its stretch: the
latch lost its state once with none of its inputs high. The same two gates alone in a small deck held their state at
ff_hot, so the cause lies in the lane and was not found. The latch was taken out, and digital_power stays at
9.32 uW at tt.

## Stress bench after the start wait

The clock generator now holds the ring for about 1.75 us after enable while the driver empties the capacitors, so
the stress bench's old window of 2 us after enable held almost no switching. Fix: cases 0 and 1 run 4 us after
enable, and case 1 holds enable low for 0.2 us, since the sequence after the rise no longer needs a long low time.
The forced High case starts with run already high (operating point with enable high and the start wait's
flip-flops set), as a converter that has been running.

The planted wrong-plate fault (each bin bootstrap on its top plate), a listed miss until now, was run again on the
driver of commit caf1fa9 with `signoff sim` at tt on a patched copy: 1.979 V in case 0, 1.956 V in case 1 and
2.279 V in the new forced High case, so oxide_stress_typical now catches it and it leaves the pending list.
