# Calibration logic bench

The logic bench runs `rtl/calibration.sv` in Icarus under cocotb, with the converter and the comparator replaced by the Python model, so the logic can be checked against the calibration rule at every 10 mV of Vin and at every corner in about ten seconds. A plain SystemVerilog testbench then checks the outputs under reset. Both run from one command, which signoff runs as the bench `logic` for the rows logic_bench and logic_reset.

    python3 tests/logic/run.py

It needs Icarus (`iverilog` and `vvp`) on PATH and cocotb in the default python3 (`python3 -m pip install cocotb`). It works in `$SIGNOFF_DIR` when that is set and in `build/logic/run` otherwise. It prints `failures`, `cases`, `reset_unknowns` and `reset_cases` as `name = value` lines. When the simulator or cocotb cannot run, or a result is missing, it prints one line with the reason and exits with 2 instead, so a bench that did not run never reads as zero failures.

## Converter and comparator

The bench makes the 2 MHz logic clock itself (rising edges 250 ns into each 500 ns period) and gates it with logic_clock_enable, so the clock stops after done as it does in the clock generator. rst_n is released 150 ns before E1.

On each rising edge where sense_enable was high, the comparator decides on Vout1 at that instant with `calibration.above`, and above takes the new value `decision_delay_s` after the edge (from the corner file). The logic samples above on the same edge, so it always sees the decision of the edge before, exactly as in the chip. Once the strobe stops, the latch clears above to 0 1.6 us after the last strobe.

Vout1 starts discharged (0 V) at the release of rst_n. Between events it moves as a first-order step toward the settled Vout1 that `converter.operate` gives for the setting on the logic's mode and freq outputs, with the time constant that `converter.operate` gives for that setting. Any change of mode or freq, forced or calibrated, moves the target at that instant. Operating points are cached by corner, mode, step and Vin, and the model's own pick comes from `calibration.pick`, so a regenerated corner file changes the bench's expectations without an edit here.

## Checks

Every case that runs to done, whether driven by the model or by a scripted list of decisions, is compared edge by edge with the sequence in `doc/blocks/calibration.md`. A short reference in `tests/logic/harness.py` (`expected_outputs`) replays the above samples that the logic actually took and gives mode, freq and done after every edge, and sense_enable and logic_clock_enable must be the inverse of done. On top of that each case checks its own claim.

| Case | Stimulus | Passes when |
|---|---|---|
| Vin sweep (123 cases) | model at 0.60 to 1.00 V every 10 mV, tt, ss_cold and ff_hot, outputs discharged | sequence holds, final mode and freq equal the model's pick, done by E88 for a Normal pick (a run by E48 and two checks of 20 cycles) and by E168 for a High pick (a run by E128), clock stopped at done |
| stale above, discharged | above held at 1 through reset, model at Vin 0.6 V, tt | the internal run counter is 0 after E1, sequence and pick hold |
| stale above, charged | above held at 1 through reset, Vout1 starting at its settled Normal 2 MHz value, Vin 1.0 V, tt | freq 1 on E9 (a counted first decision would give E8), sequence and pick hold |
| slow rise | Vin 0.6 V, tt, with the time constant in High lengthened so that Vout1 crosses the trip point 15 us after the move | High on E48, the first above decision at least 20 edges later, freq 1 exactly on the eighth consecutive above decision, model's pick |
| Normal timeout | Vout1 capped 50 mV below the trip point | High exactly on E48 with freq 0 |
| High timeout | as above | done exactly on E128 at High 2 MHz, both enables low |
| hold after done | clk left running for 20 cycles after done, above toggling | no output moves |
| run lengths (7 cases) | scripted decisions | seven above then a below do not step freq and eight do, in Normal (freq 1 on E17) and in High (E64). A run ending on E48 keeps Normal, seven by E48 still move to High, a run ending on E128 beats the High timeout (done on E168) |
| check failures (2 cases) | a below decision on the last (E29) or the first (E22) check edge | freq back to 2 MHz with done on E29 in both |
| force_en (12 cases) | all eight force_mode and force_freq codes in FIRST, HUNT_NORMAL, HUNT_HIGH, SETTLE, CHECK and FINISHED | mode and freq follow 1 ns after each change with no clock edge between, done and the enables do not move, and the calibrated setting returns 1 ns after force_en falls |
| clock stopped | the FINISHED override above | no clock edge after done and logic_clock_enable low |
| force_freq 3 | every code 3 of the force cases | freq shows 2 |

A failing case stays in the count. If a cocotb test stops before its last case (an exception or its simulated-time limit), the runner adds one failed case for it.

## Reset test

`tests/logic/reset_tb.sv` holds rst_n low and every other input at 0, at 1 and at X in turn, one vvp run each. rst_n starts at X and falls at 10 ns, because a 0 from time 0 would lose its negedge in the time-0 race. The outputs are read at 20 ns, after reset and before any clock edge, and again after three clock edges under reset. The figure counts output bits (mode, freq[1], freq[0], done, sense_enable, logic_clock_enable), so each of the six checks can add up to six.

Verilog takes an X condition in an `if` as false, and Icarus follows it, so an RTL override written with `if` would quietly show the calibrated setting with force_en at X, where gates would not. To count what silicon would do, every input held at X is also driven to 0 and to 1 in turn at each check (clock still, rst_n low), and an output bit that follows it counts as unknown.

The first version of the logic failed this test with 6 unknowns: with every input at X, mode and both freq bits followed force_en at both checks, and a Yosys generic-gate netlist of the same RTL read X on exactly those bits. The override is now gated by rst_n and written with conditional operators, so during reset the outputs show the reset setting whatever the force pins do, and RTL simulation shows the X that gates would once rst_n is high. force_en must still be driven while enable is high.

## Planted fault

`tests/faults/logic_run_length.patch` makes a run of seven above decisions complete the hunt. To see it caught, copy the project into `build/logic/fault`, apply the patch there with `patch -p1` and run the command in the copy. It gave failures = 135 of 152 cases. Every sweep point fails on the edge-by-edge sequence, although each of them still ends on the model's pick, so the sweep would not see it from the picks alone.

## Results

Made by `python3 tests/logic/run.py` in the work tree on the commit that added the bench, with the corner files that `make model-corners` generated from the model bench (schematic blocks, extracted power stage).

| Figure | Value |
|---|---|
| failures | 0 |
| cases | 152 |
| reset_unknowns | 0 |
| reset_cases | 6 |
| run time | about 10 s wall and CPU |

| Corner | Picks over Vin | Latest done |
|---|---|---|
| tt | High 0.5 MHz to 0.71 V, Normal 1 MHz at 0.72 V, Normal 0.5 MHz from 0.73 V | E97 |
| ss_cold | High 0.5 MHz to 0.72 V, Normal 1 MHz at 0.73 V, Normal 0.5 MHz from 0.74 V | E97 |
| ff_hot | High 0.5 MHz to 0.71 V, Normal 1 MHz at 0.72 V, Normal 0.5 MHz from 0.73 V | E97 |

The planted fault was checked on a copy with the placeholder corner files that came before the generated ones, where it gave 135 failures of 152.

The corner files were generated again by `make model-corners` on commit 89ed46c, from the driver that the stress work left. With them the model picks Normal 2 MHz at Vin 0.72 V and Normal 1 MHz at 0.73 V at ss_cold, and the other picks are as above. `signoff sim signoff/gamut_rail.toml logic` gave 0 failures of 152 cases and 0 unknown outputs of 6 reset cases, and the same bench on a copy with the planted fault gave 135 failures of 152.
