# Crossings of the operating ranges

The three signed-off corners pair slow transistors with cold and low supply, and fast transistors with hot and high
supply. The crossings below take the other combinations that the specification's ranges allow, and each block's
shortest bench was run once at each of them with `make crossings` (`tools/records.toml`, schematics, no mismatch).

| Crossing | Transistors | Supply | Temperature | Resistors, capacitors |
|---|---|---|---|---|
| ss_hot | ss | 1.62 V | 70 C | high, low |
| ff_cold_low | ff | 1.62 V | 0 C | low, high |
| ff_hot_low | ff | 1.62 V | 70 C | low, high |
| ss_passives_fast | ss | 1.62 V | 0 C | low, high |
| ff_passives_slow | ff | 1.98 V | 70 C | high, low |

## Clock generator

Every crossing counts right and keeps its phases apart. Clock bench on commit 797420e (`make crossings`, clock part,
with the start wait).

| Crossing | Dead time (ns) | Phase period (us) | Periods at /2 and /4 (us) | Overlap (ns) | Start wait (us) | Clock power at 2 MHz (uW) |
|---|---|---|---|---|---|---|
| ss_hot | 8.81 to 9.12 | 0.500 | 1.000, 2.000 | 0 | 1.748 | 2.01 |
| ff_cold_low | 4.89 to 5.11 | 0.500 | 1.000, 2.000 | 0 | 1.747 | 2.25 |
| ff_hot_low | 5.93 to 6.11 | 0.500 | 1.000, 2.000 | 0 | 1.747 | 2.49 |
| ss_passives_fast | 7.51 to 7.82 | 0.500 | 1.000, 2.000 | 0 | 1.748 | 2.17 |
| ff_passives_slow | 4.00 to 4.20 | 0.500 | 1.000, 2.000 | 0 | 1.746 | 3.91 |

The dead time stays inside 3 to 10 ns, with ss_hot the longest at 9.12 ns.

## Comparator and sense divider

The comparator bench was rerun at the crossings after its step and reader were mended (`doc/failures.md`, the
latch glitch). The first run, with a 20 ns largest step and the first rising edge of above taken as the trip, read
25.2 mV low at ss_passives_fast. That was the glitch, not the circuit.

| Crossing | Trip offset on Vout1 (mV) | Decision delay (ns) | Clear after the strobe stops (us) | Divider ratio |
|---|---|---|---|---|
| ss_hot | 0.85 | 10.2 | 1.93 | 0.57149 |
| ff_cold_low | -0.20 | 22.5 | 1.96 | 0.57149 |
| ff_hot_low | 0.80 | 6.5 | 1.98 | 0.57149 |
| ss_passives_fast | -0.20 | 36.2 | 2.47 | 0.57149 |
| ff_passives_slow | 5.85 | 2.3 | 0.91 | 0.57149 |

Every crossing is within 6 mV of 1.05 V, against the 30 mV of comparator_trip. The trip is read to one strobe of
the ramp, 1 mV on Vout1. The fast corners sit about 5 mV high, and that is the circuit, because it does not move
with the step.

The corner ff_cold (ff, 1.98 V, 0 C, resistors and capacitors low) is not one of the crossings, and only the
comparator_fast bench was run there. Its fastest decision, 1.335 ns from the logic clock to above, sets the minimum
input delay of above (Calibration logic flow, Constraints).

## Switches and non-overlap

The switch bench (with its driver and the estimated wire loads) and the non-overlap bench (nominal devices, no
mismatch), on the driver with its gate levels below vdd (commit 797420e, `make crossings`, switch and non-overlap
parts).

| Crossing | Worst switch (Ohm) | Which | tin / bin (Ohm) | Worst stress (V) | Smallest gap (ns) | Where |
|---|---|---|---|---|---|---|
| ss_hot | 1564 | tout2 | 471 / 461 | 1.688 | 8.63 | b1, bin off then bgnd on |
| ff_cold_low | 876 | tout1 | 271 / 269 | 1.683 | 0.019 | t3, ser_1 off then ser_1 on |
| ff_hot_low | 716 | ser | 332 / 328 | 1.678 | 5.74 | b3, bgnd off then bin on |
| ss_passives_fast | 2188 | tout2 | 358 / 353 | 1.700 | 4.18 | b1, bin off then bgnd on |
| ff_passives_slow | 468 | ser | 278 / 275 | 2.042 | 3.85 | b2, bgnd off then bin on |

Every crossing meets switch_resistance (3 kOhm). The non-overlap bench reads 0.019 ns at ff_cold_low, and that
figure is one switch, ser_1, crossing its own threshold twice: its gate rises slowly by design while tin lifts the
floating plates, and for a moment the plate gains on the gate. No two switches conduct together there, but the
bench counts every stretch with no switch on, so the case is listed on the pending list rather than mended. At
ff_passives_slow the stress figure of the switch bench is 2.042 V, as at ff_hot: it counts inner nodes of the
bootstrap cell at a 1.98 V supply, where ordinary inverter outputs reach 2.09 V (logic_v).

## Whole core

The function bench (Normal at 2 MHz, Vin 0.8 V, extracted stage) at each crossing:

| Crossing | Window margin (mV) | Vout1 (V) | Vout2 (V) | Period error (ns) | Digital power (uW) |
|---|---|---|---|---|---|
| ss_hot | 135.4 | 1.178 | 0.385 | 0.070 | 6.39 |
| ff_cold_low | 140.4 | 1.185 | 0.390 | 0.038 | 6.58 |
| ff_hot_low | 138.8 | 1.184 | 0.389 | 0.004 | 7.85 |
| ss_passives_fast | 138.4 | 1.179 | 0.388 | 0.036 | 6.21 |
| ff_passives_slow | 139.7 | 1.185 | 0.390 | 0.010 | 13.55 |

Every crossing keeps both outputs in their windows with at least 135 mV of margin, and the count right. The digital
power at ff_passives_slow, 13.5 uW, is that of ff_hot; the specification's 10 uW limit is at typical only.
