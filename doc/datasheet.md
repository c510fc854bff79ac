# gamut-rail datasheet

gamut-rail is a dual-output switched-capacitor supply for a sensor chip that runs from an on-chip photovoltaic stack, on SKY130. It takes the stack's terminal, 0.6 to 1.0 V, and makes Vout1 (1.05 to 1.47 V at 10 uA) and Vout2 (0.33 to 0.69 V at 5 uA) from one power stage of four 100 pF MIM capacitors. Those ranges are the model's over Vin at the three corners, ripple included. The transistors give 1.14 to 1.48 V and 0.37 to 0.59 V at Vin 0.6, 0.8 and 1.0 V (steady bench, CI run of 89ed46c). At enable a small state machine picks the conversion mode and the lowest switching frequency that keeps Vout1 above 1.05 V, raises done and stops its own clock. After that the converter runs open loop at the picked setting.

Every figure below names the run that made it and whether it comes from the model, the schematic or the extracted layout. "Extracted stage" means the power stage as drawn and extracted (capacitance only) with the other blocks as schematics and estimated wire loads between them.

## Pins

| Pin | Direction | Level | Use |
|---|---|---|---|
| vin | in | 0.6 to 1.0 V | photovoltaic stack terminal, 200 pF on chip |
| vout1 | out | 0.95 to 1.60 V window | first rail, 200 pF on chip, load 10 uA |
| vout2 | out | 0.25 to 0.80 V window | second rail, 200 pF on chip, load 5 uA |
| vdd | supply | 1.62 to 1.98 V | digital supply of the clock generator, driver, comparator and logic |
| vss | supply | 0 V | ground |
| clk_in | in | vdd CMOS, 8 MHz | input clock |
| enable | in | vdd CMOS | high runs the converter; low resets the logic and the phase ring, empties the flying capacitors and holds Vout1 at Vin. After a rise that follows a long enough low time the same sequence runs for about 1.75 us before the ring starts. Hold enable low while vdd comes up: it is the logic's only reset |
| vref | in | 0.6 V through at most 10 kOhm | comparator reference, 5.5 pF filter on chip |
| force_en | in | vdd CMOS, must be driven | high selects force_mode and force_freq once enable is high |
| force_mode | in | vdd CMOS | forced mode, 0 Normal, 1 High |
| force_freq1, force_freq0 | in | vdd CMOS | forced frequency code, 0 = 2 MHz, 1 = 1 MHz, 2 and 3 = 0.5 MHz |
| mode | out | vdd CMOS | mode in use |
| freq1, freq0 | out | vdd CMOS | frequency code in use |
| done | out | vdd CMOS | calibration finished |

## Operating range

| Condition | Range |
|---|---|
| Vin | 0.6 to 1.0 V, from a stack that can supply the draw (about 27 uA at Vin 0.6 V in High, the model's input power over Vin with the corner files of 89ed46c) |
| vdd | 1.62 to 1.98 V |
| Temperature | 0 to 70 C |
| Loads | 10 uA on Vout1 and 5 uA on Vout2 |
| High mode | Vin up to 0.8 V only |
| Normal mode | Vin up to 1.08 V |
| enable | low while vdd comes up; minimum low time not measured, and a short low pulse fails (Operating limits) |

## How it works

Four flying capacitors rotate through four roles, one step per phase, so that in every phase two of them charge from Vin in series, one feeds Vout1 stacked on Vin and one feeds Vout2 alone. Normal mode gives 3/2 and 1/2 of Vin, High mode 2 and 1. The clock generator divides the 8 MHz input into four non-overlapping phases at 2, 1 or 0.5 MHz, and the switch driver turns them into the 44 gate signals, bootstrapping the NMOS gates of the switches that sit near Vin.

After enable the logic runs Normal at 2 MHz and strobes the comparator every 0.5 us through a 4/7 divider on Vout1 against the 0.6 V reference. Eight consecutive above decisions keep Normal, otherwise it moves to High after 24 us. It then halves the frequency while eight decisions after each step stay above, keeps the last frequency that held and raises done. The picks over Vin, from the model at each corner (model bench, `make model-corners`):

| Vin | tt | ss_cold | ff_hot |
|---|---|---|---|
| 0.60 to 0.71 V | High 0.5 MHz | High 0.5 MHz | High 0.5 MHz |
| 0.72 V | Normal 1 MHz | Normal 2 MHz | Normal 1 MHz |
| 0.73 V | Normal 0.5 MHz | Normal 1 MHz | Normal 0.5 MHz |
| 0.74 to 1.00 V | Normal 0.5 MHz | Normal 0.5 MHz | Normal 0.5 MHz |

The transistors pick the same at Vin 0.6, 0.8 and 1.0 V at every corner, both in the steady bench and with the logic in the loop (`doc/calibration_picks.md`). Efficiency is lowest just above the Vin where Normal first holds, where the rule keeps 2 or 1 MHz: 63.5% at tt, 54.0% at ss_cold and 51.4% at ff_hot at Vin 0.72 V in the model. In High mode the model reads 1.1 to 3.6 points above the transistors (74.1% against 71.35% at tt and Vin 0.6 V, steady bench in the CI run of 89ed46c), while at Vin 0.8 and 1.0 V it agrees within 0.6 points. The corner files were made by `make model-corners` on commit 89ed46c.

![Outputs and efficiency against Vin](datasheet/outputs_vs_vin.png)

*Outputs and efficiency at the calibrated setting against Vin. Lines: the model at each corner, from its corner files (the model bench of the CI run of 82f454d). Points: the steady bench (transistors, extracted stage) in the CI run of 82f454d. Drawn by `tools/datasheet_plots.py`.*

## Specification

Every row of the specification and the project's own rows, from the whole `.ci/run` on a clean clone of commit 82f454d (`doc/results.md` has signoff's own table). signoff prints these rows as met on the schematic, because the blocks other than the power stage are not drawn.

| Row | Limit | Figure | Worst corner | Margin | Source |
|---|---|---|---|---|---|
| function_typical, both outputs in their windows, Normal 2 MHz, Vin 0.8 V | at least 0 mV | 141.6 mV | tt | 141.6 mV | transistors, extracted stage |
| function_corners, the same at every corner | at least 0 mV | 139.7 mV | ss_cold | 139.7 mV | transistors, extracted stage |
| startup_time, Vin 0.8 V, counted from the enable edge with Vout1 at 0 V | at most 50 us | 30.9 us | ff_hot | 19.1 us | whole circuit with the logic, extracted stage |
| vout1_low, Vin 0.6, 0.8 and 1.0 V | at least 0.95 V | 1.138 V | ff_hot, Vin 0.6 V | 188 mV | transistors, extracted stage |
| vout1_high | at most 1.60 V | 1.475 V | ff_hot, Vin 1.0 V | 125 mV | transistors, extracted stage |
| vout2_low | at least 0.25 V | 0.368 V | ss_cold, Vin 0.8 V | 118 mV | transistors, extracted stage |
| vout2_high | at most 0.80 V | 0.586 V | ss_cold, Vin 0.6 V | 214 mV | transistors, extracted stage |
| efficiency, Vin 0.8 V | at least 50% | 60.32% | ff_hot | 10.32 points | transistors, extracted stage |
| ripple on Vout1 | at most 50 mV | 10.4 mV | ss_cold, Vin 1.0 V | 39.6 mV | transistors, extracted stage |
| digital_power, Normal 2 MHz, Vin 0.8 V | at most 10 uW | 9.32 uW | tt | 0.68 uW | transistors (schematic blocks) |
| comparator_offset, sigma of 40 samples | at most 10 mV | 6.43 mV | tt | 3.57 mV | schematic |
| model_agreement, Vout1 at Vin 0.8 V | at most 20 mV | 5.98 mV | tt | 14.0 mV | model against transistors, extracted stage |
| efficiency_stretch (stretch) | at least 65% | 73.9% | tt | 8.9 points | transistors, extracted stage |
| calibration_window_stretch (stretch) | 0 steps | 0 steps | every corner | met | model |
| logic_bench | 0 failures | 0 of 152 cases | one run | met | RTL in Icarus, model around it |
| logic_reset | 0 outputs | 0 | one run | met | RTL in Icarus |
| flow_slack_slow | at least 0 ns | 0.780 ns | ss_100C_1v60 | 0.780 ns | routed logic, 5% derate |
| flow_slack_fast | at least 0 ns | 0.213 ns | ff_n40C_1v95 | 0.213 ns | routed logic, 5% derate |
| flow_route | 0 violations | 0 | one run | met | detailed router |
| oxide_stress (own row), three cases (start-up, re-enable, High forced at Vin 0.8 V) | at most 1.98 V | 2.120 V | ff_hot, High forced | missed by 0.140 V; on the pending list | transistors, extracted stage |
| oxide_stress_typical (own row), the same at tt | at most 1.98 V | 1.943 V | tt, High forced | 37 mV | transistors, extracted stage |
| switch_resistance (own row) | at most 3 kOhm | 2.19 kOhm | ss_cold | 0.81 kOhm | transistors, extracted stage |
| switch_resistance_typical (own row) | at most 3 kOhm | 0.98 kOhm | tt | 2.02 kOhm | transistors, extracted stage |
| comparator_trip (own row) | within 30 mV of 1.05 V | 4.8 mV | ff_hot | 25.2 mV | schematic |
| clock_count (own row) | at most 5 ns | 0.07 ns | tt | 4.93 ns | transistors inside the core |
| nonoverlap (own row), 20 samples a corner | at least 1 ns | 2.03 ns | ss_cold | 1.03 ns | transistors, extracted stage |
| stage_efficiency (power stage) | at least 50% | 60.34% | ff_hot | 10.34 points | transistors, extracted stage; held open by signoff until the other blocks are drawn |

digital_power binds in the function bench's setting, Normal at 2 MHz and Vin 0.8 V. High at 2 MHz draws more than 10 uW at tt: 11.18 uW with mode forced High in the same bench (`signoff sim signoff/gamut_rail.toml function --corner tt --at mode_level=1.8` on commit 19ccf00, transistors, extracted stage, plates precharged for Normal), because bgnd also closes in role 0, tin also in role 2, and tin's bootstrap switches. Calibration runs High at 2 MHz while it hunts at low Vin.

## Losses at Vin 0.8 V

From the model at its pick, Normal 0.5 MHz, at each corner (model bench in `make model-corners` on commit 89ed46c, parameters from block benches on the extracted stage). Transistor efficiency from the steady bench in the CI run of 89ed46c.

| Power (uW) | tt | ss_cold | ff_hot |
|---|---|---|---|
| output power | 13.47 | 13.39 | 13.53 |
| conduction | 0.54 | 0.62 | 0.48 |
| bottom plate and junctions | 0.81 | 0.81 | 0.80 |
| divider | 0.34 | 0.29 | 0.40 |
| gate drive | 1.74 | 1.35 | 4.79 |
| clock generator | 1.29 | 0.95 | 2.19 |
| comparator, strobe stopped | 0.01 | 0.01 | 0.06 |
| supplied from Vin and vdd | 18.19 | 17.41 | 22.25 |
| efficiency, model | 74.0% | 76.9% | 60.8% |
| efficiency, transistors | 73.9% | 77.25% | 60.25% |
| Vout1 and Vout2, model | 1.160, 0.373 V | 1.154, 0.369 V | 1.166, 0.375 V |
| Vout1 ripple, model | 10.2 mV | 10.5 mV | 10.1 mV |

Conduction is the charge-sharing and switch loss of the network, and bottom plate and junctions the charge of the plates' capacitance to ground. Gate drive includes about 2.6 uW of static power at ff_hot (the driver's fit of power against frequency in the model bench, mostly leakage), which is why the efficiency falls there. The calibration logic is not in these figures. Its power from the flow is 3.6 uW at 2 MHz during calibration (tt Liberty, 0.1 toggles a cycle on every net) and 0.7 nW after done, when its clock is stopped. digital_power (specification table) counts the transistor blocks only.

## Output impedance

From the model at Vin 0.8 V, Normal 0.5 MHz. The slow-switching limit has the switches 1000 times stiffer, and the fast-switching limit has capacitors too stiff to move within a cycle.

| Ohm | tt | ss_cold | ff_hot |
|---|---|---|---|
| output impedance, Vout1 / Vout2 | 3335 / 2901 | 3919 / 3272 | 2850 / 2601 |
| slow-switching limit, Vout1 / Vout2 | 2768 / 2769 | 3109 / 3110 | 2481 / 2481 |
| fast-switching limit, Vout1 / Vout2 | 1122 / 460 | 1505 / 586 | 829 / 408 |
| settling time constant of the outputs | 1.19 us | 1.18 us | 1.19 us |

The two limits do not simply add. At every corner the output impedance lies between the larger limit and their
sum, as expected where the charge transfer of each phase is largely but not wholly complete. The model's ripple is
above the transistors' (7.1 to 7.7 mV at Vin 0.8 V in the steady bench of the CI run of 89ed46c). The cause was not traced, so take the
model's ripple as an upper estimate.

## Start-up

From the enable edge, with Vout1 at 0 V there, to done with Vout1 held above 0.95 V, startup bench with the logic in the loop (whole circuit, extracted stage), from `make picks` on commit ff2a5f4. The times include the start-up sequence of about 1.75 us before the ring starts.

| Vin | tt | ss_cold | ff_hot |
|---|---|---|---|
| 0.6 V | 56.4 us | 55.1 us | 62.9 us |
| 0.8 V | 29.4 us | 29.6 us | 30.9 us |
| 1.0 V | 27.4 us | 27.1 us | 27.4 us |

startup_time holds it to 50 us at Vin 0.8 V only. At 0.6 V the logic must first see Normal time out (24 us) before it tries High.

![Start-up](datasheet/startup.png)

*Start-up at Vin 0.8 V, tt, from the startup bench in the CI run of 82f454d. Vout1 follows Vin during the start-up sequence of the first 1.75 us, before the ring starts. Drawn by `tools/datasheet_plots.py`.*

## Comparator

| Figure | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|
| trip point on Vout1 | 1.0508 V | 1.0498 V | 1.0548 V | schematic, model bench |
| decision delay, 10 mV overdrive | 4.5 ns | 36.5 ns | 2.2 ns | schematic, model bench |
| offset sigma on Vout1, 40 samples | 6.43 mV | | | schematic, offset bench (CI run of 89ed46c) |
| input-referred noise on Vout1 (estimate) | 0.73 mV | 0.53 mV | 0.93 mV | schematic, `.noise` |

The noise is an estimate. ngspice has no periodic noise analysis and its devices are silent in transient, so the comparator is biased in a state that stands for its integration phase and `.noise` is integrated over the equivalent bandwidth of that window (`doc/blocks/comparator_noise.md`). The kit's res_xhigh_po makes almost no noise in ngspice, so the divider's share is 4kTR of its measured resistance.

## Device stress at enable

The stress bench (`benches/stress.sp`) has three cases, each with a 2 ns largest step. Case 0 starts from
discharged plates and outputs at Vin 1.0 V with enable rising at once (Vout1 at 0 V at the edge). Case 1 starts
from the plates and rails that a High pick at Vin 0.65 V leaves, with enable low for 0.2 us from an operating point
solved with enable low, so every flip-flop starts reset; it is not a short pulse in operation. Both run 4 us after
enable rises, which covers the start-up sequence and the first switching. Case 2 forces High at Vin 0.8 V and 2 MHz
from precharged plates, as a converter that has been running, for 2 us. The bench reports the largest
gate-to-source or gate-to-drain voltage of every power-stage and bootstrap device against the 1.98 V maximum of the
digital supply. Figures from the whole `.ci/run` of commit 82f454d (schematic driver around the extracted stage):

| Case | tt | ss_cold | ff_hot |
|---|---|---|---|
| 0, start-up, Vin 1.0 V | 1.867 V | 1.699 V | 2.042 V |
| 1, after a High pick, Vin 0.65 V | 1.867 V | 1.698 V | 2.042 V |
| 2, High forced at Vin 0.8 V | 1.943 V | 1.744 V | 2.120 V |
| lowest bottom plate, any case | -0.150 V | -0.146 V | -0.147 V (case 0) |

The row is met at tt and ss_cold and missed at ff_hot, where vdd is 1.98 V, the limit itself. The gates that face
a bottom plate no longer set it: bgnd's on level and ser's PMOS off level come from vgate, bin's PMOS off level
from vin, and ser's NMOS reaches vdd only after tin has lifted the plate. What remains is inside the bootstraps.
In case 2 the bin bootstrap's turn-on signal, at vdd, faces a base that the cap's charge into the gate kicks below
a bottom plate that bgnd leaves about 25 mV below ground. In cases 0 and 1 the tin bootstrap's hold, at vdd, faces
its gate while the same kick carries base and hold below the plate. `doc/failures.md` records the attempts.

### Gate rail

The driver makes its own gate rail, vgate, about one threshold below vdd. A diode-connected 160 um
nfet_01v8_lvt from vdd sets the rail, and a 3.6 pF MIM capacitor holds it through the gate edges. Two stacks of
three diode-connected nfet_01v8 keep vgate at least 0.24 V under vdd at ff_hot with no switching, and draw under
1 nA at ss_cold. With four bgnd stages and four ser stages switching at 2 MHz, vgate averages 1.118 V at ss_cold,
1.376 V at tt and 1.666 V at ff_hot, and each pair of bgnd edges drops it by 14 to 19 mV. With no switching it
rests at 1.346, 1.535 and 1.739 V. From an empty reservoir the rail follows vdd up and is within 20 mV of its
level when vdd arrives (settling 1.0 to 1.1 us after vdd reaches 90% on a 10 us ramp). These are schematic
figures of the rail with a model of its load, from `signoff sim tools/records.toml vgate` at tt, ss_cold and
ff_hot on commit 797420e. The deck runs the rail cell with a model of its load, not inside the whole driver.

## Operating limits

- High mode is for Vin up to 0.8 V. Above that the top plates reach 2 Vin, which is beyond vdd at its lowest. The force pins can still select it, so do not force High above Vin 0.8 V.
- Calibration runs once after each rising edge of enable. A chip that picked High at low light keeps High when the light rises: in the light rise run at tt (`doc/light_rise.md`, commit df7bc44, extracted stage) a chip calibrated at Vin 0.64 V kept High at Vin 1.0 V, Vout1 settled at 1.96 V and the top plates reached 1.98 V. Take enable low again, for longer than a short pulse (below), to calibrate again when Vin passes 0.8 V.
- Normal mode is for Vin up to 1.08 V. There the top plates pass vdd at its lowest (1.62 V), and Vout1 reaches the top of its window (1.60 V) near Vin 1.09 V. Both figures are hand estimates from the model's drops at typical, made in the design review, and were not simulated.
- Hold enable low while vdd comes up. It is the calibration logic's only reset (there is no power-on reset), so with enable high at power-up its registers start in any state and its pick is undefined and fails. A register that starts finished raises done at once with the power-up mode and frequency, and done stops the logic's clock, so that setting stays until enable falls; a power-up setting of High at Vin 1.0 V puts Vout1 near 2 Vin, over its 1.60 V window.
- A short enable-low pulse fails. The reset of the clock generator's retiming flip-flops forces only their gate outputs, and their stored nodes follow through starved keepers, so after a short low pulse the start wait and the ring can come back in their old state with enable. Then the start wait does not restart, the flying capacitors are not emptied first, and Vin and Vout1 are pulled far down for microseconds. The minimum low time that restarts the wait at every corner has not been measured: no bench of the project pulses enable in operation (the stress bench's re-enable case starts from an operating point with enable low, where every flip-flop starts reset).
- After a long enough low time, while enable is low and for about 1.75 us after its rise (three periods of the 2 MHz logic clock after the retimed enable), the clock generator holds the ring and the driver first closes every series link, so each pair of flying capacitors empties around its own loop, and then every tin and tout1, which holds the empty capacitors at Vin and brings Vout1 towards Vin. The first phases then find no capacitor charged far above Vin. Vout2 is left to its load during the sequence. startup_time counts the sequence.
- force_en must be driven. During reset the outputs show the reset setting whatever the force pins do, but once enable is high a floating force_en leaves mode and freq undefined.

## Layout

The power stage is drawn by `layout/power_stage.py` (gdstk): 20 transmission gates, 4 ground switches and the four 100 pF MIM arrays in 696 x 353 um (0.246 mm2). It is clean in Magic's and KLayout's DRC and matches its schematic in Netgen (signoff/power_stage.toml in the CI runs of 89ed46c and f1c1b9b), and every whole-core bench simulates its extracted netlist. The other blocks are schematics with estimated wire loads. The rail capacitors (three 200 pF MIM banks) and the logic (2734 um2 of core area in the flow of the CI run of 89ed46c) are not drawn here.

![Power stage layout](layout/power_stage.png)

*The power stage, rendered from build/gds/power_stage.gds by `layout/plot.py`.*
