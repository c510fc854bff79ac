# Sign-off table

## Whole .ci/run of commit c3ca95c

A whole `.ci/run` on a clean clone of commit c3ca95c (the circuit of 82f454d, with model corner files from that
run's model bench, the picks and crossings records and docs), with an empty HOME, at most four simulations at once
and nothing else running, was green, printed SIGNOFF OPEN for both configurations and gave a table equal in every
figure to the one of 82f454d below, with the same faults caught and the same one held open. It took 66 min 59 s wall
and 225.7 CPU-minutes (13,421 s user, 121 s system). The lone non-overlap deck (tt, sample 1, one thread, signoff's
start-up file) took 43.5 and 38.8 CPU-seconds just before the run and 35.5 just after. Scaled to 30 s of that deck,
the run would take about 174 CPU-minutes, still over the 150 allowed. The runs' own wall times, four at once, give the
parts in seconds: startup 2,574, steady 2,155, non-overlap 2,100 (60 runs), function 1,112, model 969, stress 959
(9 runs), switch 527, offset 492, and the faults 1,085 s of wall time.

## Whole .ci/run of commit 82f454d

Written by `signoff run` (its spec/table.md), copied unchanged from a whole `.ci/run` on a clean clone of commit
82f454d (the driver with its gate levels below vdd, the clock generator's start wait and the stress bench's three
cases), with an empty HOME and at most four simulations at once. Up to eight design simulations of this session ran
beside it, so its time is not a clean measurement: 75 min 53 s wall and 239.1 CPU-minutes (14,222 s user, 123 s
system). Whole-core rows simulate the extracted power stage with the other blocks as schematics. It was green and
printed SIGNOFF OPEN for both configurations, because everything that failed is on the pending list: oxide_stress
misses at ff_hot (2.1199 V, case 2), the new gate-level fault is held open while it does, and the stage's row is held
until the other blocks are drawn. The other five faults were caught, the wrong-plate fault among them, by the forced
High case of oxide_stress_typical.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Both outputs inside their windows, Normal at 2 MHz, Vin 0.8 V, typical (whole core, transistors) | at least 0 | 141.58 | mV | tt | 141.58 | 141.58 | met on the schematic |
| Both outputs inside their windows, Normal at 2 MHz, Vin 0.8 V, every corner (whole core, transistors) | at least 0 | 139.74 | mV | ss_cold | 139.74 | 142.34 | met on the schematic |
| From discharged outputs at Vin 0.8 V, done is high and Vout1 holds above 0.95 V (whole circuit, transistors) | at most 50 | 30.888 | us | ff_hot | 29.389 | 30.888 | met on the schematic |
| Vout1 lowest value at Vin 0.6, 0.8 and 1.0 V (transistors, extracted stage) | at least 0.95 | 1.1382 | V | ff_hot vin=0.6 | 1.1382 | 1.4675 | met on the schematic |
| Vout1 highest value at Vin 0.6, 0.8 and 1.0 V (transistors, extracted stage) | at most 1.6 | 1.4751 | V | ff_hot vin=1.0 | 1.1485 | 1.4751 | met on the schematic |
| Vout2 lowest value at Vin 0.6, 0.8 and 1.0 V (transistors, extracted stage) | at least 0.25 | 0.36757 | V | ss_cold vin=0.8 | 0.36757 | 0.5777 | met on the schematic |
| Vout2 highest value at Vin 0.6, 0.8 and 1.0 V (transistors, extracted stage) | at most 0.8 | 0.58578 | V | ss_cold vin=0.6 | 0.37537 | 0.58578 | met on the schematic |
| Output power over PV-terminal plus digital-supply power at Vin 0.8 V (transistors, extracted) | at least 50 | 60.32 | % | ff_hot vin=0.8 | 60.32 | 76.89 | met on the schematic |
| Vout1 ripple, peak to peak, at Vin 0.6, 0.8 and 1.0 V (transistors, extracted) | at most 50 | 10.37 | mV | ss_cold vin=1.0 | 7.085 | 10.37 | met on the schematic |
| Digital-supply power with 2 MHz switching (transistors) | at most 10 | 9.3238 | uW | tt | 9.3238 | 9.3238 | met on the schematic |
| Comparator trip point on Vout1 against 1.05 V, sigma of 40 fixed-seed mismatch samples (transistors) | at most 10 | 6.4336 | mV | tt, sigma of 40 samples | 6.4336 | 6.4336 | met on the schematic |
| Model against transistors, average steady-state Vout1 at Vin 0.8 V (model) | at most 20 | 5.9779 | mV | tt | 5.3745 | 5.9779 | met on the schematic |
| Efficiency at Vin 0.8 V, typical (transistors, extracted) | at least 65 | 73.89 | % | tt vin=0.8 | 73.89 | 73.89 | met on the schematic (stretch) |
| Vin steps of 10 mV from 0.6 to 1.0 V where the calibrated outputs leave their windows (model) | at most 0 | 0 | steps | tt | 0 | 0 | met on the schematic (stretch) |
| Self-checking cocotb bench of the calibration logic around the model | at most 0 | 0 | failures | tt | 0 | 0 | met |
| Outputs still unknown after reset, Icarus reset test | at most 0 | 0 | outputs | tt | 0 | 0 | met |
| Worst setup and hold slack of the routed logic at the slow Liberty corner, 5% derate | at least 0 | 0.7796 | ns | tt | 0.7796 | 0.7796 | met |
| Worst setup and hold slack of the routed logic at the fast Liberty corner, 5% derate | at least 0 | 0.2134 | ns | tt | 0.2134 | 0.2134 | met |
| Violations left after detailed routing of the logic | at most 0 | 0 | violations | tt | 0 | 0 | met |
| Largest gate-to-source or gate-to-drain voltage of any power-stage or bootstrap device: start-up from discharged outputs at Vin 1.0 V, enable rising with Vout1 at 0 V (case 0), re-enable 0.2 us after a High pick at Vin 0.65 V (case 1), each over the first 4 us after enable rises, and High forced at Vin 0.8 V and 2 MHz from precharged plates over 2 us (case 2), every corner; the limit is the digital supply's maximum | at most 1.98 | 2.1199 | V | ff_hot stress_case=2 | 1.698 | 2.1199 | missed on the schematic |
| oxide_stress at the typical corner, all three cases | at most 1.98 | 1.9432 | V | tt stress_case=2 | 1.8673 | 1.9432 | met on the schematic |
| Worst on-resistance of any power-stage switch with its driver, over its node range | at most 3000 | 2188 | Ohm | ss_cold | 467.98 | 2188 | met on the schematic |
| switch_resistance at the typical corner | at most 3000 | 984.49 | Ohm | tt | 984.49 | 984.49 | met on the schematic |
| Comparator trip point on Vout1 against 1.05 V, no mismatch, at every corner, so that calibration can still see 'below' when slow and cold | at least -30, at most 30 | 4.8054 | mV | ff_hot | -0.15246 | 4.8054 | met on the schematic |
| Worst period error of ph0 and the logic clock inside the core, every corner; a miscount moves a period by a whole 125 ns input clock | at most 5 | 0.07 | ns | tt | 0.01 | 0.07 | met on the schematic |
| Shortest gap between one power switch turning off and the next turning on at the same plate, each switch at its own threshold, Normal and High at 2 MHz, 20 fixed-seed mismatch samples at every corner (transistors) | at least 1 | 2.0338 | ns | ss_cold sample 16 | 2.0338 | 4.8411 | met on the schematic |

power_stage, the same run:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output power over PV-terminal plus digital-supply power at Vin 0.8 V, extracted power stage | at least 50 | 60.34 | % | ff_hot vin=0.8 | 60.34 | 76.78 | met on the schematic |

## Whole .ci/run of commit f1c1b9b

A whole `.ci/run` on a clean clone of commit f1c1b9b (the review's mends after 89ed46c: the switch bench without its
no-op `td=0n`, regenerated model corner files, docs), with an empty HOME, at most four simulations at once and nothing
else running, was green, printed SIGNOFF OPEN for both configurations and gave a table equal in every figure to the
one below, with the same faults caught and the same listed miss. It took 47 min 34 s wall and 177.0 CPU-minutes
(10,504 s user, 114 s system). The lone non-overlap deck took 20.8 and 20.7 CPU-seconds just after it.

## Whole .ci/run of commit 89ed46c

Written by `signoff run` (its spec/table.md), copied unchanged from a whole `.ci/run` on a clean clone of commit
89ed46c, with an empty HOME, at most four simulations at once and nothing else running. Whole-core rows simulate the
extracted power stage with the other blocks as schematics. It was green and printed SIGNOFF OPEN for both
configurations, because everything that failed is on the pending list: oxide_stress misses at ff_hot, the
wrong-plate fault is a listed miss, and the stage's row is held until the other blocks are drawn. The other four
faults were caught: the bootstrap capacitor by switch_resistance_typical (35,277 Ohm), the bootstrap reference on
vin by oxide_stress_typical (1.98622 V, restart 0), the router by function_typical (-34.07 mV) and the logic fault by
logic_bench (135 failures). The run took 51 min 15 s wall and 191.3 CPU-minutes (11,366 s user, 114 s system),
over the 150 CPU-minutes allowed. One non-overlap deck alone (tt, sample 1) took 21.4 and 27.9 CPU-seconds just
before the run and 27.1 and 27.3 just after, against 17.3 at the fastest seen in this session
(`doc/simulation.md`, cost of a CI run).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Both outputs inside their windows, Normal at 2 MHz, Vin 0.8 V, typical (whole core, transistors) | at least 0 | 141.55 | mV | tt | 141.55 | 141.55 | met on the schematic |
| Both outputs inside their windows, Normal at 2 MHz, Vin 0.8 V, every corner (whole core, transistors) | at least 0 | 139.84 | mV | ss_cold | 139.84 | 142.29 | met on the schematic |
| From discharged outputs at Vin 0.8 V, done is high and Vout1 holds above 0.95 V (whole circuit, transistors) | at most 50 | 29.898 | us | ff_hot | 28.149 | 29.898 | met on the schematic |
| Vout1 lowest value at Vin 0.6, 0.8 and 1.0 V (transistors, extracted stage) | at least 0.95 | 1.1354 | V | ff_hot vin=0.6 | 1.1354 | 1.4675 | met on the schematic |
| Vout1 highest value at Vin 0.6, 0.8 and 1.0 V (transistors, extracted stage) | at most 1.6 | 1.4751 | V | ff_hot vin=1.0 | 1.1463 | 1.4751 | met on the schematic |
| Vout2 lowest value at Vin 0.6, 0.8 and 1.0 V (transistors, extracted stage) | at least 0.25 | 0.36764 | V | ss_cold vin=0.8 | 0.36764 | 0.57768 | met on the schematic |
| Vout2 highest value at Vin 0.6, 0.8 and 1.0 V (transistors, extracted stage) | at most 0.8 | 0.58616 | V | ss_cold vin=0.6 | 0.37569 | 0.58616 | met on the schematic |
| Output power over PV-terminal plus digital-supply power at Vin 0.8 V (transistors, extracted) | at least 50 | 60.25 | % | ff_hot vin=0.8 | 60.25 | 77.25 | met on the schematic |
| Vout1 ripple, peak to peak, at Vin 0.6, 0.8 and 1.0 V (transistors, extracted) | at most 50 | 10.88 | mV | ff_hot vin=0.6 | 7.103 | 10.88 | met on the schematic |
| Digital-supply power with 2 MHz switching (transistors) | at most 10 | 9.3531 | uW | tt | 9.3531 | 9.3531 | met on the schematic |
| Comparator trip point on Vout1 against 1.05 V, sigma of 40 fixed-seed mismatch samples (transistors) | at most 10 | 6.4336 | mV | tt, sigma of 40 samples | 6.4336 | 6.4336 | met on the schematic |
| Model against transistors, average steady-state Vout1 at Vin 0.8 V (model) | at most 20 | 5.3837 | mV | tt | 3.9377 | 5.3837 | met on the schematic |
| Efficiency at Vin 0.8 V, typical (transistors, extracted) | at least 65 | 73.9 | % | tt vin=0.8 | 73.9 | 73.9 | met on the schematic (stretch) |
| Vin steps of 10 mV from 0.6 to 1.0 V where the calibrated outputs leave their windows (model) | at most 0 | 0 | steps | tt | 0 | 0 | met on the schematic (stretch) |
| Self-checking cocotb bench of the calibration logic around the model | at most 0 | 0 | failures | tt | 0 | 0 | met |
| Outputs still unknown after reset, Icarus reset test | at most 0 | 0 | outputs | tt | 0 | 0 | met |
| Worst setup and hold slack of the routed logic at the slow Liberty corner, 5% derate | at least 0 | 0.7796 | ns | tt | 0.7796 | 0.7796 | met |
| Worst setup and hold slack of the routed logic at the fast Liberty corner, 5% derate | at least 0 | 0.2134 | ns | tt | 0.2134 | 0.2134 | met |
| Violations left after detailed routing of the logic | at most 0 | 0 | violations | tt | 0 | 0 | met |
| Largest gate-to-source or gate-to-drain voltage of any power-stage or bootstrap device over the 1 us of enable low and 2 us after enable rises, from discharged outputs at Vin 1.0 V (restart 0) and from a High pick at Vin 0.65 V (restart 1), every corner; the limit is the digital supply's maximum | at most 1.98 | 2.1246 | V | ff_hot restart=0 | 1.6974 | 2.1246 | missed on the schematic |
| oxide_stress at the typical corner, both cases | at most 1.98 | 1.9476 | V | tt restart=0 | 1.8674 | 1.9476 | met on the schematic |
| Worst on-resistance of any power-stage switch with its driver, over its node range | at most 3000 | 2188 | Ohm | ss_cold | 467.96 | 2188 | met on the schematic |
| switch_resistance at the typical corner | at most 3000 | 984.49 | Ohm | tt | 984.49 | 984.49 | met on the schematic |
| Comparator trip point on Vout1 against 1.05 V, no mismatch, at every corner, so that calibration can still see 'below' when slow and cold | at least -30, at most 30 | 4.8054 | mV | ff_hot | -0.15246 | 4.8054 | met on the schematic |
| Worst period error of ph0 and the logic clock inside the core, every corner; a miscount moves a period by a whole 125 ns input clock | at most 5 | 0.09 | ns | tt | 0.04 | 0.09 | met on the schematic |
| Shortest gap between one power switch turning off and the next turning on at the same plate, each switch at its own threshold, Normal and High at 2 MHz, 20 fixed-seed mismatch samples at every corner (transistors) | at least 1 | 3.3317 | ns | ff_hot sample 11 | 3.3317 | 7.8871 | met on the schematic |

The stage's own configuration, signoff/power_stage.toml, in the same run (DRC, LVS, pex and its layout fault
passed):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output power over PV-terminal plus digital-supply power at Vin 0.8 V, extracted power stage | at least 50 | 60.24 | % | ff_hot vin=0.8 | 60.24 | 77.26 | met on the schematic |

## Whole .ci/run of commit 40665a4

Written by `signoff run` (its spec/table.md), copied unchanged from a whole `.ci/run` on a clean clone of commit
40665a4, with an empty HOME and at most four simulations at once, while a helper ran light logic and flow jobs
beside it. Whole-core rows simulate the extracted power stage with the other blocks as schematics. It was green and printed SIGNOFF OPEN for both
configurations, because everything that failed is on the pending list: oxide_stress misses at ff_hot, signoff holds
both stress faults for that reason, and the stage's row is held until the other blocks are drawn. The router,
bootstrap capacitor and logic faults were caught. The run took 57 min 41 s wall and 204 CPU-minutes (12,135 s user,
112 s system), over the 150 CPU-minutes allowed.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Both outputs inside their windows, Normal at 2 MHz, Vin 0.8 V, typical (whole core, transistors) | at least 0 | 141.55 | mV | tt | 141.55 | 141.55 | met on the schematic |
| Both outputs inside their windows, Normal at 2 MHz, Vin 0.8 V, every corner (whole core, transistors) | at least 0 | 139.84 | mV | ss_cold | 139.84 | 142.3 | met on the schematic |
| From discharged outputs at Vin 0.8 V, done is high and Vout1 holds above 0.95 V (whole circuit, transistors) | at most 50 | 30.023 | us | ff_hot | 28.149 | 30.023 | met on the schematic |
| Vout1 lowest value at Vin 0.6, 0.8 and 1.0 V (transistors, extracted stage) | at least 0.95 | 1.138 | V | ff_hot vin=0.6 | 1.138 | 1.4675 | met on the schematic |
| Vout1 highest value at Vin 0.6, 0.8 and 1.0 V (transistors, extracted stage) | at most 1.6 | 1.4752 | V | ff_hot vin=1.0 | 1.1484 | 1.4752 | met on the schematic |
| Vout2 lowest value at Vin 0.6, 0.8 and 1.0 V (transistors, extracted stage) | at least 0.25 | 0.36764 | V | ss_cold vin=0.8 | 0.36764 | 0.57767 | met on the schematic |
| Vout2 highest value at Vin 0.6, 0.8 and 1.0 V (transistors, extracted stage) | at most 0.8 | 0.58616 | V | ss_cold vin=0.6 | 0.3757 | 0.58616 | met on the schematic |
| Output power over PV-terminal plus digital-supply power at Vin 0.8 V (transistors, extracted) | at least 50 | 60.35 | % | ff_hot vin=0.8 | 60.35 | 77.18 | met on the schematic |
| Vout1 ripple, peak to peak, at Vin 0.6, 0.8 and 1.0 V (transistors, extracted) | at most 50 | 10.44 | mV | ff_hot vin=0.6 | 7.112 | 10.44 | met on the schematic |
| Digital-supply power with 2 MHz switching (transistors) | at most 10 | 9.3604 | uW | tt | 9.3604 | 9.3604 | met on the schematic |
| Comparator trip point on Vout1 against 1.05 V, sigma of 40 fixed-seed mismatch samples (transistors) | at most 10 | 6.4874 | mV | tt, sigma of 40 samples | 6.4874 | 6.4874 | met on the schematic |
| Model against transistors, average steady-state Vout1 at Vin 0.8 V (model) | at most 20 | 5.5072 | mV | ff_hot | 4.4776 | 5.5072 | met on the schematic |
| Efficiency at Vin 0.8 V, typical (transistors, extracted) | at least 65 | 73.99 | % | tt vin=0.8 | 73.99 | 73.99 | met on the schematic (stretch) |
| Vin steps of 10 mV from 0.6 to 1.0 V where the calibrated outputs leave their windows (model) | at most 0 | 0 | steps | tt | 0 | 0 | met on the schematic (stretch) |
| Self-checking cocotb bench of the calibration logic around the model | at most 0 | 0 | failures | tt | 0 | 0 | met |
| Outputs still unknown after reset, Icarus reset test | at most 0 | 0 | outputs | tt | 0 | 0 | met |
| Worst setup and hold slack of the routed logic at the slow Liberty corner, 5% derate | at least 0 | 0.7796 | ns | tt | 0.7796 | 0.7796 | met |
| Worst setup and hold slack of the routed logic at the fast Liberty corner, 5% derate | at least 0 | 0.2134 | ns | tt | 0.2134 | 0.2134 | met |
| Violations left after detailed routing of the logic | at most 0 | 0 | violations | tt | 0 | 0 | met |
| Largest gate-to-source or gate-to-drain voltage of any power-stage or bootstrap device over the 1 us of enable low and 2 us after enable rises, from discharged outputs at Vin 1.0 V (restart 0) and from a High pick at Vin 0.65 V (restart 1), every corner; the limit is the digital supply's maximum | at most 1.98 | 2.1246 | V | ff_hot restart=0 | 1.6974 | 2.1246 | missed on the schematic |
| Worst on-resistance of any power-stage switch with its driver, over its node range | at most 3000 | 2188 | Ohm | ss_cold | 467.96 | 2188 | met on the schematic |
| Comparator trip point on Vout1 against 1.05 V, no mismatch, at every corner, so that calibration can still see 'below' when slow and cold | at least -30, at most 30 | 4.8054 | mV | ff_hot | -0.15246 | 4.8054 | met on the schematic |
| Worst period error of ph0 and the logic clock inside the core, every corner; a miscount moves a period by a whole 125 ns input clock | at most 5 | 0.08 | ns | tt | 0.02 | 0.08 | met on the schematic |
| Shortest gap between one power switch turning off and the next turning on at the same plate, each switch at its own threshold, Normal and High at 2 MHz, 20 fixed-seed mismatch samples at every corner (transistors) | at least 1 | 3.3145 | ns | ff_hot sample 11 | 3.3145 | 7.9249 | met on the schematic |

The stage's own configuration, signoff/power_stage.toml, in the same run (DRC, LVS, pex and its layout fault
passed):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output power over PV-terminal plus digital-supply power at Vin 0.8 V, extracted power stage | at least 50 | 60.33 | % | ff_hot vin=0.8 | 60.33 | 77.25 | met on the schematic |

## Earlier run of commit bbd132a

Written by `signoff run` (its spec/table.md), copied unchanged from a whole `.ci/run` on a clean clone of commit
bbd132a. That run was red: the non-overlap bench gave no value in 58 of 60 runs, because the bgnd latch of that commit
left three switch boundaries on each bottom plate where the bench expects four, oxide_stress missed at ff_hot, and
signoff held both stress faults open for that reason. It took 61 min wall on eight cores and 332 CPU-minutes (19770 s
user, 142 s system), with one startup run of `make picks` beside it, far over the 150 CPU-minutes allowed. The latch
was then taken out again (the driver of commit e35bfa1), which gives 9.36 uW of digital power at tt in the function
bench and a smallest non-overlap gap of 4.78 ns at tt (one nominal run); no whole run of that final form was made.
power_stage was not reached by that run.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Both outputs inside their windows, Normal at 2 MHz, Vin 0.8 V, typical (whole core, transistors) | at least 0 | 141.56 | mV | tt | 141.56 | 141.56 | met on the schematic |
| Both outputs inside their windows, Normal at 2 MHz, Vin 0.8 V, every corner (whole core, transistors) | at least 0 | 139.85 | mV | ss_cold | 139.85 | 142.32 | met on the schematic |
| From discharged outputs at Vin 0.8 V, done is high and Vout1 holds above 0.95 V (whole circuit, transistors) | at most 50 | 30.023 | us | ff_hot | 28.149 | 30.023 | met on the schematic |
| Vout1 lowest value at Vin 0.6, 0.8 and 1.0 V (transistors, extracted stage) | at least 0.95 | 1.1379 | V | ff_hot vin=0.6 | 1.1379 | 1.4675 | met on the schematic |
| Vout1 highest value at Vin 0.6, 0.8 and 1.0 V (transistors, extracted stage) | at most 1.6 | 1.4752 | V | ff_hot vin=1.0 | 1.1484 | 1.4752 | met on the schematic |
| Vout2 lowest value at Vin 0.6, 0.8 and 1.0 V (transistors, extracted stage) | at least 0.25 | 0.36768 | V | ss_cold vin=0.8 | 0.36768 | 0.57765 | met on the schematic |
| Vout2 highest value at Vin 0.6, 0.8 and 1.0 V (transistors, extracted stage) | at most 0.8 | 0.58612 | V | ss_cold vin=0.6 | 0.37569 | 0.58612 | met on the schematic |
| Output power over PV-terminal plus digital-supply power at Vin 0.8 V (transistors, extracted) | at least 50 | 59.75 | % | ff_hot vin=0.8 | 59.75 | 77.55 | met on the schematic |
| Vout1 ripple, peak to peak, at Vin 0.6, 0.8 and 1.0 V (transistors, extracted) | at most 50 | 10.49 | mV | ff_hot vin=0.6 | 7.134 | 10.49 | met on the schematic |
| Digital-supply power with 2 MHz switching (transistors) | at most 10 | 9.3825 | uW | tt | 9.3825 | 9.3825 | met on the schematic |
| Comparator trip point on Vout1 against 1.05 V, sigma of 40 fixed-seed mismatch samples (transistors) | at most 10 | 6.4874 | mV | tt, sigma of 40 samples | 6.4874 | 6.4874 | met on the schematic |
| Model against transistors, average steady-state Vout1 at Vin 0.8 V (model) | at most 20 | 5.4565 | mV | ff_hot | 4.4309 | 5.4565 | met on the schematic |
| Efficiency at Vin 0.8 V, typical (transistors, extracted) | at least 65 | 73.79 | % | tt vin=0.8 | 73.79 | 73.79 | met on the schematic (stretch) |
| Vin steps of 10 mV from 0.6 to 1.0 V where the calibrated outputs leave their windows (model) | at most 0 | 0 | steps | tt | 0 | 0 | met on the schematic (stretch) |
| Self-checking cocotb bench of the calibration logic around the model | at most 0 | 0 | failures | tt | 0 | 0 | met |
| Outputs still unknown after reset, Icarus reset test | at most 0 | 0 | outputs | tt | 0 | 0 | met |
| Worst setup and hold slack of the routed logic at the slow Liberty corner, 5% derate | at least 0 | 0.7796 | ns | tt | 0.7796 | 0.7796 | met |
| Worst setup and hold slack of the routed logic at the fast Liberty corner, 5% derate | at least 0 | 0.2134 | ns | tt | 0.2134 | 0.2134 | met |
| Violations left after detailed routing of the logic | at most 0 | 0 | violations | tt | 0 | 0 | met |
| Largest gate-to-source or gate-to-drain voltage of any power-stage or bootstrap device over the 1 us of enable low and 2 us after enable rises, from discharged outputs at Vin 1.0 V (restart 0) and from a High pick at Vin 0.65 V (restart 1), every corner; the limit is the digital supply's maximum | at most 1.98 | 2.1246 | V | ff_hot restart=0 | 1.7006 | 2.1246 | missed on the schematic |
| Worst on-resistance of any power-stage switch with its driver, over its node range | at most 3000 | 2188 | Ohm | ss_cold | 467.96 | 2188 | met on the schematic |
| Comparator trip point on Vout1 against 1.05 V, no mismatch, at every corner, so that calibration can still see 'below' when slow and cold | at least -30, at most 30 | 4.8054 | mV | ff_hot | -0.15246 | 4.8054 | met on the schematic |
| Worst period error of ph0 and the logic clock inside the core, every corner; a miscount moves a period by a whole 125 ns input clock | at most 5 | 0.121 | ns | tt | 0.034 | 0.121 | met on the schematic |
| Shortest gap between one power switch turning off and the next turning on at the same plate, each switch at its own threshold, Normal and High at 2 MHz, 20 fixed-seed mismatch samples at every corner (transistors) | at least 1 |  | ns |  |  |  | not measured |


## Earlier run of commit 7ab61bc

Written by `signoff run` (its spec/table.md), copied unchanged from the CI run on a clean clone of commit 7ab61bc. Whole-core figures simulate the extracted power stage with the other blocks as schematics. That run took 20 min 16 s on eight cores and 121.6 CPU-minutes (120 min 22 s user, 1 min 16 s system), and gave SIGNOFF PASS for gamut_rail and SIGNOFF OPEN for power_stage, whose one row is held open until the other blocks are drawn.

## gamut_rail

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Both outputs inside their windows, Normal at 2 MHz, Vin 0.8 V, typical (whole core, transistors) | at least 0 | 139.59 | mV | tt | 139.59 | 139.59 | met on the schematic |
| Both outputs inside their windows, Normal at 2 MHz, Vin 0.8 V, every corner (whole core, transistors) | at least 0 | 137.51 | mV | ss_cold | 137.51 | 140.43 | met on the schematic |
| From discharged outputs at Vin 0.8 V, done is high and Vout1 holds above 0.95 V (whole circuit, transistors) | at most 50 | 31.523 | us | ff_hot | 29.149 | 31.523 | met on the schematic |
| Vout1 lowest value at Vin 0.6, 0.8 and 1.0 V (transistors, extracted stage) | at least 0.95 | 1.1363 | V | ff_hot vin=0.6 | 1.1363 | 1.4671 | met on the schematic |
| Vout1 highest value at Vin 0.6, 0.8 and 1.0 V (transistors, extracted stage) | at most 1.6 | 1.475 | V | ff_hot vin=1.0 | 1.1471 | 1.475 | met on the schematic |
| Vout2 lowest value at Vin 0.6, 0.8 and 1.0 V (transistors, extracted stage) | at least 0.25 | 0.36684 | V | ss_cold vin=0.8 | 0.36684 | 0.57539 | met on the schematic |
| Vout2 highest value at Vin 0.6, 0.8 and 1.0 V (transistors, extracted stage) | at most 0.8 | 0.58276 | V | ss_cold vin=0.6 | 0.37373 | 0.58276 | met on the schematic |
| Output power over PV-terminal plus digital-supply power at Vin 0.8 V (transistors, extracted) | at least 50 | 62.33 | % | ff_hot vin=0.8 | 62.33 | 78.3 | met on the schematic |
| Vout1 ripple, peak to peak, at Vin 0.6, 0.8 and 1.0 V (transistors, extracted) | at most 50 | 10.83 | mV | ff_hot vin=0.6 | 7.37 | 10.83 | met on the schematic |
| Digital-supply power with 2 MHz switching (transistors) | at most 10 | 8.1342 | uW | tt | 8.1342 | 8.1342 | met on the schematic |
| Comparator trip point on Vout1 against 1.05 V, sigma of 40 fixed-seed mismatch samples (transistors) | at most 10 | 6.4874 | mV | tt, sigma of 40 samples | 6.4874 | 6.4874 | met on the schematic |
| Model against transistors, average steady-state Vout1 at Vin 0.8 V (model) | at most 20 | 4.4712 | mV | tt | 4.017 | 4.4712 | met on the schematic |
| Efficiency at Vin 0.8 V, typical (transistors, extracted) | at least 65 | 75.34 | % | tt vin=0.8 | 75.34 | 75.34 | met on the schematic (stretch) |
| Vin steps of 10 mV from 0.6 to 1.0 V where the calibrated outputs leave their windows (model) | at most 0 | 0 | steps | tt | 0 | 0 | met on the schematic (stretch) |
| Self-checking cocotb bench of the calibration logic around the model | at most 0 | 0 | failures | tt | 0 | 0 | met |
| Outputs still unknown after reset, Icarus reset test | at most 0 | 0 | outputs | tt | 0 | 0 | met |
| Worst setup and hold slack of the routed logic at the slow Liberty corner, 5% derate | at least 0 | 0.7796 | ns | tt | 0.7796 | 0.7796 | met |
| Worst setup and hold slack of the routed logic at the fast Liberty corner, 5% derate | at least 0 | 0.2134 | ns | tt | 0.2134 | 0.2134 | met |
| Violations left after detailed routing of the logic | at most 0 | 0 | violations | tt | 0 | 0 | met |
| Worst on-resistance of any power-stage switch with its driver, over its node range | at most 3000 | 2188 | Ohm | ss_cold | 467.97 | 2188 | met on the schematic |
| Comparator trip point on Vout1 against 1.05 V, no mismatch, at every corner, so that calibration can still see 'below' when slow and cold | at least -30, at most 30 | 4.8054 | mV | ff_hot | -0.15246 | 4.8054 | met on the schematic |
| Worst period error of ph0 and the logic clock inside the core, every corner; a miscount moves a period by a whole 125 ns input clock | at most 5 | 0.08 | ns | tt | 0.015 | 0.08 | met on the schematic |
| Shortest gap between one power switch turning off and the next turning on at the same plate, each switch at its own threshold, Normal and High at 2 MHz, 20 fixed-seed mismatch samples at every corner (transistors) | at least 1 | 3.2628 | ns | ff_hot sample 11 | 3.2628 | 7.7866 | met on the schematic |

## power_stage

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output power over PV-terminal plus digital-supply power at Vin 0.8 V, extracted power stage | at least 50 | 62.33 | % | ff_hot vin=0.8 | 62.33 | 78.34 | met on the schematic |

## Planted faults

Each fault is a patch that signoff applies to a copy of the project, in the same CI run. Every one was caught.

| Fault | Slip | Row or check that fails | Figure in the fault's run |
|---|---|---|---|
| router_series_polarity | the phase router decodes every series link from mode instead of its complement | function_typical | window margin -30.8 mV at tt (139.6 mV clean) |
| bootstrap_cap_size | the bootstrap cap of the tin and bin gates drawn 2 x 2 um instead of 7 x 7 um | switch_resistance | worst switch 34.8 kOhm at tt, 9.1 MOhm at ss_cold and 1.45 kOhm at ff_hot (0.98, 2.19 and 0.47 kOhm clean); the model's fast-switching impedance of Vout1 in Normal 18.0 kOhm, 294 kOhm and 1.39 kOhm (1.20, 1.61 and 0.90 kOhm clean), from the same bench |
| logic_run_length | a run of seven above decisions completes the hunt | logic_bench | 135 failures of 152 cases |
| layout_missing_via (power_stage) | a via from each top plate to its track left out of the drawing | lvs | four top plates unconnected in the layout |
