# Converter model

The model in `model/` describes the converter from the parameters of its own blocks, measured at the same corner. It gives the average outputs, their ripple and output impedance, the efficiency with every loss counted, and the comparator's decisions, so that the calibration rule can be applied at any Vin. It is checked against the transistors on one figure, the average Vout1 at Vin 0.8 V (`model_agreement`).

## The switched network

We treat the power stage as a linear network that changes at each of the four phases. Its nodes are the eight plates (t0 to t3, b0 to b3) and the two rails. Each flying capacitor sits between its plates, each plate has its own capacitance to ground, and each rail has its rail capacitor. Vin is taken as a source at its target, which the bench's photovoltaic stack holds within 25 mV. The loads are 10 uA and 5 uA sinks, and the sense divider is a resistor on Vout1. In phase p, capacitor i takes role (p - i) mod 4 and the switches of that role conduct (`model/network.py`, `switches`).

Within one phase the network obeys C dv/dt = -G v + s. With C = L L^T we solve the symmetric problem L^-1 G L^-T = Q diag(lambda) Q^T once per phase, so every node voltage is a sum of exponentials that we can evaluate or integrate in closed form. Chaining the four phases gives the one-period map v -> A v + b, and the periodic steady state is the solution of (I - A) v = b. Averages, the charge drawn from Vin and the ripple then follow from the same modes. The largest eigenvalue of A gives the slowest settling time constant, -T / ln(lambda_max), which the logic bench uses between decisions.

A switch is a resistor whose value is read from its measured curve at the level of the node it connects: tin and bin at Vin, tout1 and tout2 at their rail, ser and bgnd at the average of their nodes during the phase. The solver evaluates the switches at the levels of the previous pass and repeats four times, which settles Vout1 to well under 0.1 mV. Dead time is left out, because 3 to 10 ns is under 2% of the shortest phase.

## What it gives

| Figure | How |
|---|---|
| Vout1, Vout2 | average over one period of the periodic steady state |
| ripple | peak to peak of Vout1 over the period |
| output impedance | dVout/dI about the nominal loads, 1 uA probe |
| slow-switching limit | the same network with every switch 1000 times stiffer |
| fast-switching limit | the same switches with 1 uF capacitors at 100 kHz, so that no capacitor moves within a cycle |
| efficiency | (P_out1 + P_out2) / (P_in + P_digital) |
| time constant | slowest eigenvalue of the one-period map |
| decision | above when the settled average Vout1 is above the comparator's trip point |

The two limits have known answers that the tests hold it to. With stiff rails and stiff switches, charge balance over the four roles gives drops of (3 I1 + I2)/(16 f C) on Vout1 and (I1 + 3 I2)/(16 f C) on Vout2 in Normal, and I/(4 f C) on each output in High. With stiff capacitors and equal switches R, Normal gives 2.75 R on each output (2 R of feed path and three quarters of the 3 R series charge string) and High gives 3 R. The network reproduces all of these within 0.3 mV and 0.2% (`tests/test_converter.py`).

## Losses

| Loss | How |
|---|---|
| conduction | input power of the network without plate parasitics, less the output and divider power |
| bottom plate and junctions | input power of the network with its plate parasitics, less that without |
| divider | Vout1^2 / R_divider |
| gate drive | static power plus energy per cycle times f, from vdd and from Vin (the bootstrap bases) |
| clock generator | its measured power at the step in use, strobe and logic clock stopped |
| comparator | its supply current with the strobe stopped, as after done |

The driver's static power matters at ff and 70 C, where leakage adds about 2 uW on top of the switching energy. It is found, together with the energy per cycle, from the driver's power at 2 and 0.5 MHz, which an earlier run at 1 MHz confirmed to lie on one line. The calibration logic itself is not in the model or in the transistor steady runs, and its power from the flow is listed apart in the datasheet.

## Parameters

The model bench (`python3 -m model.bench`, signoff bench `model`) runs the block benches below at its corner, through the corner's model sections and the netlist under test, the extracted power stage included. It writes what it measured to `parameters.toml` in its run folder. `make model-corners` runs it at tt, ss_cold and ff_hot and copies the three files to `model/corners/`, where the logic bench reads them. Those files are generated and are never edited by hand.

| Parameter | Block bench |
|---|---|
| switch on-resistance against node level, each kind | `benches/switch.sp` at reltol 1e-3 (`doc/simulation.md`): each switch with its driver clocked at 2 MHz, plate 10 mV from the other terminal |
| flying capacitance, top and bottom plate capacitance | `benches/plates.sp`: AC current of the extracted stage with every switch off, each plate driven in turn |
| rail capacitance, divider resistance | `benches/plates.sp`: AC of the rail capacitor and the stage at each rail, operating point of the divider |
| clock generator power at each step, driver power and bootstrap current | `benches/supply.sp`: clock generator, driver and stage with every plate held at Vin, Normal at 2 and 0.5 MHz and High at 2 MHz. The clock generator at 1 MHz lies on the line through the other two, because its input stage runs at 8 MHz at every step and the rest scales with f (0.2% at tt against a run at 1 MHz) |
| trip point, decision delay, energy per decision, stopped current | `benches/comparator.sp` |
| decision noise on Vout1 | `benches/comparator_noise.sp`, an estimate (`doc/blocks/comparator_noise.md`) |

A missing, unknown, non-numeric or non-physical entry stops the model with the parameter's name (`model/parameters.py`).

## Agreement

After its block benches, the model bench applies the calibration rule at Vin 0.8 V and runs the whole core at the model's pick. The core starts from the model's own outputs and plate voltages, settles for 4 us with the strobe stopped, and is averaged over one whole 2 us period. The difference of average Vout1 is `vout1_error_mv`, held to 20 mV at every corner. The bench also prints the model's operating point, its losses, its output impedance and both limits, and the calibration sweep at every 10 mV of Vin from 0.60 to 1.00 V with the steps that leave a window (`window_misses`, the stretch row).

## Limits of the model

The switches are linear at the level of their node, so the model knows nothing of the edge shapes, the charge injected at turn-off or the overlap of two switches. Vin is a stiff source, while on chip it sags with the stack's own 4 kOhm or so of incremental resistance when the draw changes. The digital power is measured with the plates held at Vin, so gate drive that depends on the plate voltages is estimated there. The comparator decides on the average Vout1, because its 1.1 us divider filter hides the ripple, and its offset and noise are printed but not applied to the decisions.
