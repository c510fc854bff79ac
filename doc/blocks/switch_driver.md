# Switch driver

The switch driver (`netlist/switch_driver.spice`) turns the four clock phases into the 44 gate signals of the power stage. Each flying capacitor has its own lane (`drv_lane`), and the four lanes are one subcircuit instanced four times, each given the phases rotated so that its pins carry the roles of its own capacitor. A router in the lane decides from the phases and the mode which switches are on, and its last stages drive the gates. The NMOS gates of tin and bin are driven by bootstrap cells that hold them about 0.85 vdd above the switch's own plate while they are on. Without the bootstrap, a transmission gate passing vin at ss_cold (1.62 V, 0 C) sits in the dead zone between its two thresholds and reached 16.3 kOhm near 0.9 V.

The gates that face a bottom plate swing to levels below vdd, because at ff_hot vdd is 1.98 V, the oxide's own limit, and a bottom plate can sit a little below ground after bgnd opens.

| Gate | Low | High | Last stage |
|---|---|---|---|
| g_bgnd (on when high) | vss | vgate | drv_inv_bgnd, PMOS source and n-well on vgate |
| gb_ser (off when high) | vss | vgate | drv_inv_low on vgate |
| gb_bin (off when high) | vss | vin | drv_inv_vin on vin, 2 um PMOS |
| g_ser (on when high) | vss | vdd, about 2 ns after the phase edge | drv_inv_late, weak pull-up, so tin lifts the floating bottom plate first |
| tin and bin NMOS | base | plate + about 0.85 vdd | bootstrap |
| every other gate | vss | vdd | drv_inv2 |

vgate is made inside the driver (`drv_vgate`): a diode-connected 160 um nfet_01v8_lvt from vdd, two stacks of three diode-connected nfet_01v8 as a bleed that holds it at least 0.24 V under vdd at ff_hot with no switching, and a 3.6 pF MIM reservoir. It averages 1.12 V at ss_cold, 1.38 V at tt and 1.67 V at ff_hot while the driver switches at 2 MHz (`doc/datasheet.md`, "Gate rail"). An inverter whose PMOS source and n-well sit on a lower rail reads a vdd-level input without a level shifter, because an input at vdd turns its PMOS fully off. The reverse is never used: no gate powered from vdd reads a node at vgate or vin.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| ph3 ph2 ph1 ph0 | in | non-overlapping phases from the clock generator |
| mode | in | 0 for Normal (3/2, 1/2), 1 for High (2, 1) |
| run | in | from the clock generator: low while enable is low and for about 1.75 us after each rise. 0 opens every phase switch, then empties the flying capacitors and brings Vout1 towards vin |
| vin | supply | bin's PMOS gate level |
| t0 to t3, b0 to b3 | in | the plates, the reference level of each bootstrap cell (t_i for tin_i, b_i for bin_i) |
| vdd, vss | supply | digital supply (vdd_driver in the core) |
| g_\<switch\>_\<i\> | out | NMOS gates, active high (20 lines, bgnd included) |
| gb_\<switch\>_\<i\> | out | PMOS gates, active low (20 lines) |

## Router

Each phase is first gated with run (pe_p and its complement peb_p). Capacitor i takes role (p - i) mod 4 in phase p, so each switch is on in the roles listed below, and the lane ORs them.

| Switch | On in roles | Order |
|---|---|---|
| tin_i | 0, and 2 in High | in High the NMOS waits for bgnd |
| ser_i | 0, Normal only, and the start-up sequence | the NMOS gate rises slowly, after tin |
| bin_i | 1 | |
| tout1_i | 1, and the start-up sequence | |
| tout2_i | 3 | waits for bgnd |
| bgnd_i | 2 and 3, and 0 in High | |

A switch that stays on across a phase boundary (bgnd, tin in High) dips for the dead time, which costs a little gate charge.

The interlocks read a vdd-level copy of bgnd's command (bgnd_copy), made by an inverter with a weak pull-up (drv_inv_late, 0.42/0.6 um, as on ser's gate) so that it rises later than the loaded gate on vgate. In High, tin's NMOS closes only once the copy is high, because a top plate coming from Vout1 at about 2 Vin must be back near vin before the plate-referenced bootstrap lifts the gate over it. tout2 waits for the same copy, so that the bottom plate is grounded before the capacitor meets Vout2. Turn-off is not held, so the dead time between phases is unchanged.

### Start-up sequence

While run is low the driver runs two steps. drv_rise_delay passes a falling edge at once and a rising edge about 1 ns late (two inverters of 0.42/1 um into a NAND). After two such delays (empty), every ser closes, so each pair of capacitors (0 with 2, 1 with 3) discharges around its own series loop. No bgnd closes, because a loop grounded through bgnd drove a bottom plate to -0.25 V with its discharge current. After a third delay (precharge), every tin and tout1 closes, which holds the empty capacitors at vin and charges Vout1 towards vin. The clock generator keeps run low for about 1.75 us after each rise of enable that follows a long enough low time, so the sequence also runs after the rise. After a short low pulse run can come back with enable and the sequence is cut short (the datasheet's operating limits); the minimum low time has not been measured.

## Bootstrap

Each tin and bin NMOS gate has its own cell, drv_bootstrap, with a 7 x 7 um MIM cap (102 fF). The cell follows the switch's own plate (t_i for tin, b_i for bin), which is the switch's lower terminal while it conducts. An earlier form followed vin, and during the start-up inrush, with the plate held far below vin, it put 2.30 V from gate to plate on bin at ff_hot. The cell takes the router's on signal (tin_late for tin, pe for role 1 for bin) and makes its own complement.

| Node | Off | On |
|---|---|---|
| boost (cap top) | vdd | plate + 0.85 vdd |
| base (cap bottom) | vss | plate |
| gate | vss (held at base) | boost |
| hold (pass-device gate) | vdd | base |
| mid (cascode node) | vss | about vdd - Vt |

While the switch is off, xcharge (PMOS, gate on the switch gate) fills the cap to vdd, and xdischarge with xbase hold gate and base at vss. When on rises, xkick pulls hold to base, xpass connects the cap top to the gate, and xinput (gate on the switch gate) and xassist (gate on on) lift base to the plate, which carries the gate to about plate + 0.85 vdd. xfollow then keeps hold at base, so that xpass sees vdd at most. At turn-off, on falls first and xrelease pulls hold towards vdd. One inverter later, xbase pulls base to vss while xcascode and xdischarge pull the gate into base. The gate discharges into base rather than vss, so the gate never falls below base.

At ff_hot the cell sets the oxide_stress figure. Its turn-on signal, at vdd, faces base through xkick and xassist, and the cap's charge into the gate kicks base below its plate. With a bin plate that bgnd leaves about 25 mV below ground, that reads 2.120 V in the forced High case. Twelve attempts moved the devices that face base onto vgate and ordered the turn-on inside the cell (`doc/failures.md`). The best read 2.082 V and cost about 0.6 uW of digital power at tt, so the cell keeps its earlier form.

The wells of xcharge and xpass sit on boost, so the cell needs an n-well of its own when it is drawn.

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

The bench names each bootstrap cell's nodes by lane (`xdriver.xlane0.xg_tin.boost` and so on).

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

The tables in this section and the two before it come from an earlier driver, before its bootstraps followed
their plates and before the gate levels moved below vdd. The current driver's figures are in `doc/results.md` (whole
run of commit 82f454d) and `doc/crossings.md`.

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
