# Sign-off table

Written by `signoff run signoff/gamut_rail.toml` (its spec/table.md), copied unchanged from the CI run on a clean clone of commit 664e7f5 (the run of 957bed8 gave the same table). Every figure is from the schematic with estimated wire loads; nothing is extracted yet.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Both outputs inside their windows, Normal at 2 MHz, Vin 0.8 V, typical (whole core, transistors) | at least 0 | 139.67 | mV | tt | 139.67 | 139.67 | met on the schematic |
| Both outputs inside their windows, Normal at 2 MHz, Vin 0.8 V, every corner (whole core, transistors) | at least 0 | 133.79 | mV | ss_cold | 133.79 | 141.19 | met on the schematic |
| From discharged outputs at Vin 0.8 V, done is high and Vout1 holds above 0.95 V (whole circuit, transistors) | at most 50 | 31.399 | us | ff_hot | 29.524 | 31.399 | met on the schematic |
| Vout1 lowest value at Vin 0.6, 0.8 and 1.0 V (transistors, extracted stage) | at least 0.95 | 1.1319 | V | ss_cold vin=0.8 | 1.1319 | 1.4614 | met on the schematic |
| Vout1 highest value at Vin 0.6, 0.8 and 1.0 V (transistors, extracted stage) | at most 1.6 | 1.4742 | V | ff_hot vin=1.0 | 1.1371 | 1.4742 | met on the schematic |
| Vout2 lowest value at Vin 0.6, 0.8 and 1.0 V (transistors, extracted stage) | at least 0.25 | 0.36361 | V | ss_cold vin=0.8 | 0.36361 | 0.57675 | met on the schematic |
| Vout2 highest value at Vin 0.6, 0.8 and 1.0 V (transistors, extracted stage) | at most 0.8 | 0.58485 | V | tt vin=0.6 | 0.37069 | 0.58485 | met on the schematic |
| Output power over PV-terminal plus digital-supply power at Vin 0.8 V (transistors, extracted) | at least 50 | 54.7 | % | ff_hot vin=0.8 | 54.7 | 77.81 | met on the schematic |
| Vout1 ripple, peak to peak, at Vin 0.6, 0.8 and 1.0 V (transistors, extracted) | at most 50 | 13.09 | mV | ff_hot vin=0.6 | 3.519 | 13.09 | met on the schematic |
| Digital-supply power with 2 MHz switching (transistors) | at most 10 | 7.6483 | uW | tt | 7.6483 | 7.6483 | met on the schematic |
| Comparator trip point on Vout1 against 1.05 V, sigma of 40 fixed-seed mismatch samples (transistors) | at most 10 | 6.2177 | mV | tt, sigma of 40 samples | 6.2177 | 6.2177 | met on the schematic |
| Model against transistors, average steady-state Vout1 at Vin 0.8 V (model) | at most 20 |  | mV |  |  |  | not measured |
| Efficiency at Vin 0.8 V, typical (transistors, extracted) | at least 65 | 76.22 | % | tt vin=0.8 | 76.22 | 76.22 | met on the schematic (stretch) |
| Vin steps of 10 mV from 0.6 to 1.0 V where the calibrated outputs leave their windows (model) | at most 0 |  | steps |  |  |  | not measured (stretch) |
| Self-checking cocotb bench of the calibration logic around the model | at most 0 |  | failures |  |  |  | not measured |
| Outputs still unknown after reset, Icarus reset test | at most 0 |  | outputs |  |  |  | not measured |
| Worst setup and hold slack of the routed logic at the slow Liberty corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst setup and hold slack of the routed logic at the fast Liberty corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Violations left after detailed routing of the logic | at most 0 |  | violations |  |  |  | not measured |
| Worst on-resistance of any power-stage switch with its driver, over its node range | at most 3000 | 16317 | Ohm | ss_cold | 563.39 | 16317 | missed on the schematic |
| Comparator trip point on Vout1 against 1.05 V, no mismatch, at every corner, so that calibration can still see 'below' when slow and cold | at least -30, at most 30 | 5.805 | mV | ff_hot | -0.15246 | 5.805 | met on the schematic |
