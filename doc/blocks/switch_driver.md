# Switch driver

The switch driver (`netlist/switch_driver.spice`) turns the four clock phases into the 44 gate signals of the power stage. A router decides from the phase and the mode which switches are on, tapered inverters drive the gates, and the NMOS gates of tin and bin are driven by bootstrap cells that hold them about 0.85 vdd above the switch's own plate while they are on. Without the bootstrap, a transmission gate passing vin at ss_cold (1.62 V, 0 C) sits in the dead zone between its two thresholds and reached 16.3 kOhm near 0.9 V. With it, no switch is above 2.4 kOhm at any corner.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| ph3 ph2 ph1 ph0 | in | non-overlapping phases from the clock generator |
| mode | in | 0 for Normal (3/2, 1/2), 1 for High (2, 1) |
| enable | in | 0 opens every phase switch, then empties the flying capacitors and brings Vout1 to vin (below) |
| t0 to t3, b0 to b3 | in | the plates, the reference level of each bootstrap cell (t_i for tin_i, b_i for bin_i) |
| vdd, vss | supply | digital supply (vdd_driver in the core) |
| g_\<switch\>_\<i\> | out | NMOS gates, active high (20 lines, bgnd included) |
| gb_\<switch\>_\<i\> | out | PMOS gates, active low (20 lines) |

The plates replaced vin as the bootstrap's reference. The core connects them to the stage's plate nets. `benches/switch.sp`, `benches/supply.sp` and `benches/nonoverlap.sp` place the driver by itself, and the supply bench ties all eight to one held node, so that the cells' draw shows apart.

## Router

Each phase is first gated with enable (pe_p and its complement peb_p). Capacitor i takes role (p - i) mod 4 in phase p, so each switch is on in the phases listed below, and the router ORs them.

| Switch | On in roles | Gate logic |
|---|---|---|
| tin_i | 0, and 2 in High | NAND3 of peb for role 0, NAND(mode, pe for role 2) and precharge_b; the NMOS waits for g_bgnd in High |
| ser_i | 0, Normal only | NAND(mode_b, pe for role 0), or empty |
| bin_i | 1 | pe for role 1 |
| tout1_i | 1 | pe for role 1, or precharge |
| tout2_i | 3 | pe for role 3 and g_bgnd |
| bgnd_i | 2 and 3, and 0 in High | NAND3 of peb for roles 2 and 3 with NAND(mode, pe for role 0) |

A switch that stays on across a phase boundary (bgnd, tin in High) dips for the dead time, which costs a little gate charge. Gates of 10 to 20 fF are driven by drv_inv2 (0.84/1.68 um), the series links and bgnd by the minimum inverter.

### Order within a phase

Two switches wait for bgnd's own gate. tout2 closes only once g_bgnd is high (NAND of its role's pe with g_bgnd), so that the bottom plate is grounded before the capacitor meets Vout2. In High, tin waits for g_bgnd too (a NOR of mode_b and g_bgnd holds it), because a top plate coming from Vout1 at about 2 Vin must be back below vin before the plate-referenced bootstrap lifts the gate over it. Turn-off is not held, so the dead time between phases is unchanged. Rising-edge delays did the same at first, but eight of them switching every cycle added about 1.9 uW at 2 MHz.

### Enable low

While enable is low the driver runs two steps. drv_rise_delay passes a falling edge at once and a rising edge about 1 ns late (two inverters of 0.42/1 um into a NAND). After two such delays (empty), every ser closes, so each pair of capacitors (0 with 2, 1 with 3) discharges around its own series loop. No bgnd closes then, because a loop grounded through bgnd drove a bottom plate to -0.25 V with its discharge current. After a third delay (precharge), every tin and tout1 closes, which holds the empty capacitors at vin and charges Vout1 to vin. At the next start no capacitor holds more than Vin across a series pair, and no role-1 phase can charge a capacitor backwards into a Vout1 below Vin, which had put top plates 0.28 V below ground. Both steps end within a few gate delays of enable rising, while the clock generator's ring starts about one logic clock later. The datasheet asks for enable low for at least 1 us.

## Bootstrap

Each tin and bin NMOS gate has its own cell, drv_bootstrap, with a 7 x 7 um MIM cap (102 fF). The cell follows the switch's own plate (t_i for tin, b_i for bin), which is the switch's lower terminal while it conducts. An earlier form followed vin, and during the start-up inrush, with the plate held far below vin, it put 2.30 V from gate to plate on bin at ff_hot. The cell takes the router's on signal (tin_late_i for tin, pe for role 1 for bin) and makes its own complement.

| Node | Off | On |
|---|---|---|
| boost (cap top) | vdd | plate + 0.85 vdd |
| base (cap bottom) | vss | plate |
| gate | vss (held at base) | boost |
| hold (pass-device gate) | vdd | base |
| mid (cascode node) | vss | about vdd - Vt |

While the switch is off, xcharge (PMOS, gate on the switch gate) fills the cap to vdd, and xdischarge with xbase hold gate and base at vss. When on rises, xkick pulls hold to base, xpass connects the cap top to the gate, and xinput (gate on the switch gate) and xassist (gate on on) lift base to the plate, which carries the gate to about plate + 0.85 vdd. xfollow then keeps hold at base, so that xpass sees vdd at most. The cap against about 17 fF of gate load sets the 0.85. At turn-off, on falls first and xrelease pulls hold towards vdd. One inverter later, xbase pulls base to vss while xcascode and xdischarge pull the gate into base.

The gate discharges into base rather than vss. The gate then never falls below base, and the cap keeps the top no more than its own voltage above base. So every device of the cell sees at most the cap voltage during the edge, whichever of gate and base falls first. The cascode xcascode, with its gate on vdd, keeps the discharge path off the boosted gate while the switch is on.

xassist drives base from the first moment of turn-on. Without it base floats while the cap feeds the gate, and at ff_hot base and hold dipped to -0.5 V, which put 2.5 V across xrelease. A 0.42 um device still let base dip by 75 mV, so it is 0.6 um.

The wells of xcharge and xpass sit on boost, so the cell needs an n-well of its own when it is drawn. The gate droops by 2.5 mV over 440 ns of on time at ff_hot, which covers the 500 ns phase at 0.5 MHz.

### Cost

At 2 MHz in the function bench the driver takes 5.13 uW at tt against 4.56 uW with plain gates, and the whole digital supply 7.96 uW against 7.38 uW. The cells also take charge from their plates, and so from vin. A cell alone, at tt and Vin 0.8 V, draws about 22 fC at turn-on, mostly the gate and base lift, and 18 fC at turn-off, where xinput is still on while xbase pulls base down. To pay for this, the bootstrapped NMOS of tin and bin were cut to 3 um and their PMOS to 2 um, which still leaves them under 400 Ohm at ss_cold.

## Power-stage sizes

| Switch | NMOS (um) | PMOS (um) | Reason |
|---|---|---|---|
| tin | 3 (was 6) | 2 (was 6) | bootstrapped NMOS carries the whole vin range, about 390 Ohm at ss_cold |
| bin | 3 (was 4) | 2 (was 6), well on vin | same |
| tout1 | 2 | 16 (was 10) | at 1.05 V and ss_cold only the PMOS conducts, about 27 uS/um in the switch bench |

Bootstrapping the tout1 NMOS as well would need vout1 as a reference, and a cell draws more charge than the 6 um of extra PMOS.

## Oxide stress

The whole-core stress bench (`benches/stress.sp`, row oxide_stress) is the check for the first microseconds after enable, and `doc/datasheet.md` has its figures. The switch bench checks every terminal pair (gate-source, gate-drain, drain-source) of every device in the eight cells and of the eight bootstrapped NMOS switches, over the whole transient with its edges, and prints the worst as stress_v. For comparison it prints logic_v, the worst over the driver's plain inverter outputs, where the Miller bump of each input edge carries the output a little beyond the rails.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| vdd (V) | 1.80 | 1.62 | 1.98 |
| stress_v (V) | 1.833 | 1.679 | 2.001 |
| logic_v (V) | 1.864 | 1.695 | 2.032 |

These figures are from the driver before its bootstrap followed the plate. The bootstrap adds no stress beyond that of plain logic, but at ff_hot stress_v is 21 mV above 1.98 V. The excess is the Miller bump on hold as on rises, the same effect that carries the plain gate lines to 2.03 V.

In the switch bench each plate sits 10 mV from vin, so the turn-on edge with a plate far from vin is not covered there. Before the stress bench existed we checked it once in the whole core at ff_hot and Vin 0.8 V, with the function bench's circuit in our own decks: Normal at 1 MHz and High at 2 MHz (the plates start up to 0.8 V from their final level in High). The worst pair in a cell was 2.012 V (Normal) and 2.022 V (High), again the Miller bump on hold. On the switches themselves the worst gate-drain voltage was 1.77 V (Normal) and 1.91 V (High), at the bin turn-on in High. Gate to bulk of a bootstrapped NMOS reaches vin + 0.85 vdd while its channel is on. That pair was not counted, because the channel then screens the oxide from the bulk.

## Break-before-make

Delays run from the phase input crossing vdd/2 to the gate passing its plate level (Vgs = 0), at the worst of every phase and every vin step of the switch bench.

| Figure (ns) | tt | ss_cold | ff_hot |
|---|---|---|---|
| boost_off_ns, bootstrapped gates off | 1.00 | 1.44 | 0.72 |
| plain_off_ns, plain NMOS and PMOS gates off | 0.87 | 1.27 | 0.62 |
| plain_on_ns, first plain gate on | 0.44 | 0.74 | 0.28 |

The bootstrapped gates turn off 0.1 to 0.2 ns later than plain ones. With the clock generator's dead time of at least 3 ns, the next switch at the same plate still turns on at least 2.3 ns after the bootstrapped one is off.

## Switch bench

`benches/switch.sp` holds every plate, vin and both outputs with sources, each plate through its own ammeter, and drives the driver with four 2 MHz phases (2 ns edges through 100 Ohm, 5 ns dead time). The stage's estimated wire loads are included. Each step is a 1.02 us transient at reltol 1e-4 with KLU and a 5 ns largest step. The first period recharges every bootstrap cap, and the second is read. The plate of the switch under test sits 10 mV from its other terminal, and the current is averaged over the last 25 ns of its phase, so a switch is measured while it is really driven.

| Steps | Switches | Node range |
|---|---|---|
| vin 0.60 to 1.00 V by 50 mV | tin, bin | vin |
| 1.05 to 1.60 V, seven steps | tout1 | vout1 |
| 0.25 to 0.80 V, seven steps | tout2 | vout2 |
| 0.30, 0.40, 0.50 V | ser | the link node |
| 0, 50, 100 mV | bgnd (both of its phases) | b_i |

The delays and the stress come from the tin and bin steps. A corner takes about 1 minute 45 s on one thread.

## Results

`signoff sim signoff/gamut_rail.toml switch --corner tt,ss_cold` and `--corner ff_hot` (schematic, estimated wire loads):

| Worst resistance (Ohm) | tt | ss_cold | ff_hot |
|---|---|---|---|
| tin | 301 | 385 | 268 |
| bin | 297 | 379 | 265 |
| tout1 | 1059 | 2320 | 428 |
| tout2 | 338 | 1628 | 218 |
| ser | 569 | 853 | 468 |
| bgnd | 397 | 453 | 372 |
| worst_ohm (row switch_resistance, at most 3000) | 1059 | 2320 | 468 |

Before the bootstrap, the same row read 1.57 kOhm at tt, 16.3 kOhm at ss_cold and 563 Ohm at ff_hot.

`signoff sim signoff/gamut_rail.toml function --corner tt,ss_cold` and `--corner ff_hot` (whole core, Normal at 2 MHz, Vin 0.8 V):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| pdig_uw | 7.96 | 6.00 | 13.29 |
| pdriver_uw | 5.13 | 3.92 | 9.01 |
| window_margin_mv | 139.6 | 137.5 | 140.5 |

The digital_power row (at most 10 uW) is judged at tt only. Each corner took about 3 minutes 15 s.

The efficiency row was not rerun. In our own deck of the function circuit at ff_hot, Vin 0.8 V, Normal at 1 MHz (the pick the steady bench makes there today), output power over PV plus digital power came out 54.4% with this driver and 55.2% with the plain one.
