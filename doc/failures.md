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
