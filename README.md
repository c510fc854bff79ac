# gamut-rail

gamut-rail is a dual-output switched-capacitor supply for a wearable or implanted sensor chip, built on SKY130 and
fed by an on-chip photovoltaic stack. It takes the stack's terminal, 0.6 to 1.0 V, and makes Vout1 near 1.1 V
(10 uA) and Vout2 near 0.4 V (5 uA) from one power stage. Four 100 pF MIM flying capacitors rotate through four
roles, so that in every phase two of them charge from Vin in series, one feeds Vout1 stacked on Vin and one feeds
Vout2 alone. Normal mode gives 3/2 and 1/2 of Vin, High mode 2 and 1. At start-up a small piece of logic picks the
mode and the lowest of three switching frequencies (2, 1 or 0.5 MHz) that keeps Vout1 above 1.05 V, then raises
done and stops its own clock.

The four-phase rotation series-parallel topology follows "Power Management Using Photovoltaic Cells for
Implantable Devices" (IEEE Access, 2018), Section II. The photovoltaic model follows "Energy-Efficient Start-up
Power Management for Batteryless Biomedical Implant Devices" (Proc. IEEE ICECS, 2018), Section II-A.

## Block diagram

```
 PV stack --- vin ---+--- Cin 200 pF
                     |
 clk_in 8 MHz --> clock_generator --ph[3:0]--> switch_driver --44 gates--> power_stage ---+--- vout1 (Cout1 200 pF)
                   ^ div_sel   | clk_logic         ^ mode                 24 switches     +--- vout2 (Cout2 200 pF)
                   |           | strobe            |                      4 x 100 pF      |
                   |           v                   |                                      |
            calibration (SystemVerilog, d_cosim) <-- above -- comparator <-- sense -- sense_divider <-- vout1
                   ^ enable, force pins                        ^ vref 0.6 V
```

| Block | File | Contents |
|---|---|---|
| power_stage | `netlist/power_stage.spice`, drawn by `layout/power_stage.py` | 20 transmission gates (nfet_01v8_lvt, pfet_01v8), 4 NMOS ground switches, four 100 pF cap_mim_m3_1 arrays; 696 x 353 um |
| switch_driver | `netlist/switch_driver.spice` | phase router and gate drivers, both polarities for every transmission gate, MIM bootstrap on the tin and bin NMOS gates referenced to each switch's own plate, turn-on delays that order each phase, and the enable-low state that empties the flying capacitors and brings Vout1 to Vin |
| clock_generator | `netlist/clock_generator.spice` | two-phase non-overlapping input clock, Johnson counter, divider by 1, 2 or 4, one-hot ring of four flip-flops, non-overlap delay cells, logic clock and gated strobe |
| comparator | `netlist/comparator.spice` | PMOS-input StrongARM with an SR latch that clears while its clock is stopped |
| sense_divider | `netlist/sense_divider.spice` | seven res_xhigh_po units (4/7) with a MIM filter |
| gamut_rail_core | `netlist/gamut_rail_core.spice` | the analog core, rail capacitors and the reference filter |
| gamut_rail | `netlist/gamut_rail.spice` | the core and the calibration logic |
| calibration | `rtl/calibration.sv`, `netlist/calibration.spice` | start-up logic, run in ngspice through d_cosim with Verilator |

The power stage is drawn, DRC clean in Magic and KLayout and LVS matched through signoff, and every whole-core bench
simulates its extracted netlist (capacitance only). The estimated wire loads that remain, the phase lines and the
driver-to-gate runs outside the stage, live in `netlist/wire_loads.spice`, which the core includes.

The model in `model/` treats the stage as a linear switched network whose switches, plate parasitics, rail
capacitors, driver and clock-generator power and comparator figures come from block benches at the same corner
(`doc/blocks/model.md`). It gives the outputs, ripple, output impedance with its slow- and fast-switching limits,
efficiency with every loss, and the calibration's pick at any Vin. The logic has a cocotb bench around the model
and an Icarus reset test (`doc/blocks/calibration_bench.md`), and goes through the kit's stock OpenROAD flow on
sky130_fd_sc_hd (`doc/blocks/calibration_flow.md`). `doc/datasheet.md` is the datasheet for a designer who uses the IP.

## Results

The figures below come from `signoff run signoff/gamut_rail.toml` and `signoff/power_stage.toml` in a whole
`.ci/run` on a clean clone of commit 82f454d, which was green, and the run of c3ca95c gave the same table in 67 minutes
and 226 CPU-minutes, over the 150 allowed (`doc/results.md` has the whole table and both runs' times).
Every whole-core figure simulates the power stage as drawn and extracted (capacitance only), with the other blocks
as schematics and estimated wire loads between them, so signoff prints them as met "on the schematic". Both
configurations print SIGNOFF OPEN: oxide_stress is missed at ff_hot, its new fault is held open while it is, and
signoff holds the stage's row until the other blocks are drawn (`signoff/pending`).

| Row | Figure | Limit | Worst corner | Status |
|---|---|---|---|---|
| function_typical | 141.6 mV window margin | at least 0 | tt | met |
| function_corners | 139.7 mV window margin | at least 0 | ss_cold | met |
| startup_time | 30.9 us to done with Vout1 held above 0.95 V, counted from the enable edge | at most 50 us | ff_hot | met |
| vout1_low | 1.138 V | at least 0.95 V | ff_hot, Vin 0.6 V | met |
| vout1_high | 1.475 V | at most 1.60 V | ff_hot, Vin 1.0 V | met |
| vout2_low | 0.368 V | at least 0.25 V | ss_cold, Vin 0.8 V | met |
| vout2_high | 0.586 V | at most 0.80 V | ss_cold, Vin 0.6 V | met |
| efficiency | 60.3% (73.9% at tt) | at least 50% | ff_hot, Vin 0.8 V | met |
| efficiency_stretch | 73.9% | at least 65% | tt, Vin 0.8 V | met (stretch) |
| ripple | 10.4 mV | at most 50 mV | ss_cold, Vin 1.0 V | met |
| digital_power | 9.32 uW, Normal 2 MHz, Vin 0.8 V | at most 10 uW | tt | met |
| comparator_offset | 6.43 mV sigma, 40 samples | at most 10 mV | tt | met |
| model_agreement | 5.98 mV | at most 20 mV | tt | met |
| calibration_window_stretch | 0 steps of 41 | 0 | every corner | met (stretch) |
| logic_bench | 0 failures of 152 cases | 0 | one run | met |
| logic_reset | 0 unknown outputs | 0 | one run | met |
| flow_slack_slow | 0.780 ns | at least 0 | ss_100C_1v60, 5% derate | met |
| flow_slack_fast | 0.213 ns | at least 0 | ff_n40C_1v95, 5% derate | met |
| flow_route | 0 violations | 0 | one run | met |
| oxide_stress (own row) | 2.120 V (1.943 V at tt, 1.744 V at ss_cold) | at most 1.98 V | ff_hot, forced High | missed, pending |
| oxide_stress_typical (own row) | 1.943 V | at most 1.98 V | tt, forced High | met |
| switch_resistance (own row) | 2.19 kOhm (984 Ohm at tt) | at most 3 kOhm | ss_cold | met |
| comparator_trip (own row) | 4.8 mV above 1.05 V | within 30 mV | ff_hot | met |
| clock_count (own row) | 0.07 ns period error | at most 5 ns | tt | met |
| nonoverlap (own row) | 2.03 ns smallest gap, 20 samples a corner | at least 1 ns | ss_cold | met |
| stage_efficiency (power_stage) | 60.3% (76.8% at ss_cold) | at least 50% | ff_hot | met, held open by signoff until the other blocks are drawn |

The steady bench takes its decisions from the core's own comparator. It picks High at 0.5 MHz for Vin 0.6 V and
Normal at 0.5 MHz for 0.8 and 1.0 V at every corner, and `doc/calibration_picks.md` (`make picks`) compares the
startup bench's logic with it at all nine points. Every bench that hangs on a decision or a count runs at reltol
1e-4 with KLU, which `doc/simulation.md` compares with a ten times tighter reltol.

The model agrees with the transistors within 6 mV on Vout1 at Vin 0.8 V at every corner, and within about a point
on efficiency at Vin 0.8 and 1.0 V (`doc/datasheet.md` has its losses, output impedance and the calibration's picks
over Vin).

## Operating limits

High mode is for Vin up to 0.8 V. Calibration runs once after enable, so a chip that picked High keeps it when the
light later rises. In the light rise run at tt (`doc/light_rise.md`, commit df7bc44, extracted stage, other blocks
schematic), a chip calibrated at Vin 0.64 V kept High
when Vin rose to 1.0 V, Vout1 settled at 1.96 V and the top plates reached 1.98 V. Take enable low again, for
longer than a short pulse (below), to calibrate again when Vin passes 0.8 V. Normal mode is for Vin up to 1.08 V
(a hand estimate from the design review). force_en must be driven while enable is high.

Hold enable low while vdd comes up: it is the logic's only reset, and with enable high at power-up the logic's
pick is undefined and fails. A short enable-low pulse also fails: the start wait does not restart, the flying
capacitors are not emptied first, and Vin and Vout1 are pulled far down for microseconds. The minimum low time has
not been measured. After a long enough low time, while enable is low and for about 1.75 us after its rise, the
ring is held and the driver empties the flying capacitors around their series loops and then holds them at Vin
with Vout1, so that the first phases neither meet a capacitor charged above Vin nor charge one backwards into a
Vout1 below Vin.
The gates that face a bottom plate swing to levels below vdd (vgate, a rail one threshold under vdd made inside
the driver, and vin). The oxide stress row holds every power-stage and bootstrap device to the digital supply's
1.98 V maximum in three cases (start-up, re-enable after a High pick, High forced at Vin 0.8 V); it is met at tt
and ss_cold and missed at ff_hot (`doc/datasheet.md`, "Device stress at enable").

## Using it

Two commands do all the set-up on a fresh machine, given the tools below:

| Command | What it does |
|---|---|
| `make sim` | builds the logic's co-simulation library and the power stage's layout, and runs the whole core at typical (function bench), printing its figures |
| `make test` | builds the same, then runs the unit tests (pytest) and `signoff run` on every configuration in `signoff/` |
| `make gmid` | device and switch-conductance tables from the kit's models, in `doc/gmid_tables.md` |
| `make picks` | the logic's pick against the steady bench's pick at Vin 0.6, 0.8 and 1.0 V, tt, ss_cold and ff_hot, in `doc/calibration_picks.md` |
| `make layout` | the power stage's GDS in `build/gds` (gdstk, from the package registry) |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges, recorded in `doc/crossings.md` |
| `make light-rise` | the light rising after calibration in High, recorded in `doc/light_rise.md` |
| `make model-corners` | the model bench at tt, ss_cold and ff_hot, and its measured parameters copied to `model/corners/` (generated files, read by the logic bench) |
| `make logic` | the logic's cocotb bench around the model and its Icarus reset test |
| `make flow` | the logic through the kit's stock OpenROAD flow, with its slack, route violations and power |
| `python3 tools/datasheet_plots.py --run RUN --startup FILE` | the datasheet's curves in `doc/datasheet/`, from a signoff run folder and a startup waveform |

The project needs ngspice 45 with its `vlnggen` command, Verilator, Icarus Verilog, Magic, Netgen, KLayout, Yosys,
OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` (default /opt/orfs/flow), Python 3 with pytest, gdstk, NumPy
and cocotb (matplotlib only for the plots), the sky130A PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off tool. `signoff run` judges every row of the specification at
every corner. The last line of its output is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is on the pending list in `signoff/pending`, which CI prints.
