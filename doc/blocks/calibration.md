# Calibration logic

The calibration logic picks the converter's mode and switching frequency once, after enable. It starts in Normal at 2 MHz, moves to High if Vout1 does not come above the comparator threshold in time, then lowers the switching frequency step by step for as long as Vout1 stays above. When it has its answer it raises done and stops its own clock and the comparator strobe, so it draws only leakage from then on.

The RTL is `rtl/calibration.sv` (module `calibration`). It is one state machine with a shared cycle timer, clocked by clk, the 2 MHz logic clock from the clock generator (clk_in / 4 whatever the switching frequency). It is written for sky130_fd_sc_hd, with an asynchronous active-low reset on every register and no initial blocks or delays.

## Ports

| Port | Direction | Width | Meaning |
|---|---|---|---|
| clk | in | 1 | logic clock, 2 MHz, stopped low while logic_clock_enable is low |
| rst_n | in | 1 | asynchronous reset, active low, from the enable pin |
| above | in | 1 | comparator output, 1 when Vout1 is above 1.05 V |
| force_en | in | 1 | 1 selects force_mode and force_freq in place of the calibrated setting |
| force_mode | in | 1 | forced mode |
| force_freq | in | 2 | forced frequency code (3 is taken as 2) |
| mode | out | 1 | mode in use, 0 = Normal (3/2, 1/2), 1 = High (2, 1) |
| freq | out | 2 | frequency code in use, drives div_sel, 0 = 2 MHz, 1 = 1 MHz, 2 = 0.5 MHz switching |
| done | out | 1 | calibration finished |
| sense_enable | out | 1 | gates the comparator strobe, low after done |
| logic_clock_enable | out | 1 | lets the clock generator run clk, low after done |

The outputs always show the setting in use. With force_en high and rst_n high, mode and freq follow the force pins at once, while the calibration keeps running in the background on decisions that the forced setting produced. Its result is then of no use, and a reset is needed after force_en is released to calibrate again. While rst_n is low the override is held off and the outputs show the reset setting, so a floating force_en cannot make them unknown during reset. force_en must be driven while enable is high.

## Registers

| Register | Width | Reset | Use |
|---|---|---|---|
| state | 3 | FIRST | FIRST, HUNT_NORMAL, HUNT_HIGH, SETTLE, CHECK, FINISHED |
| timer | 7 | 0 | cycles spent in the current state |
| run | 3 | 0 | consecutive above decisions while hunting |
| failed | 1 | 0 | a below decision was seen in the current check |
| mode_setting | 1 | 0 (Normal) | calibrated mode |
| freq_setting | 2 | 0 (2 MHz) | calibrated frequency code |
| finished | 1 | 0 | drives done, and through inverters sense_enable and logic_clock_enable |

Every register resets to zero, so the reset state has done low and both enables high. That matters because the clock is stopped after done, and only the asynchronous reset can start it again. It also means a Verilator model, whose registers start at zero, is in its reset state at time 0 even before rst_n has had an edge.

## Sequence

Times below count edges of clk after rst_n rises, one comparator decision per edge, with E1 the first rising edge.

1. E1 takes the first decision and ignores it, because the comparator latch may still hold a bit from before reset.
2. In Normal, eight consecutive above decisions keep Normal. If they are not complete by E48 (the 24 us timeout), the mode moves to High on E48 and the run count starts again.
3. In High, eight consecutive above decisions are needed within 80 cycles (40 us). If the timeout comes first, the logic keeps High at 2 MHz and raises done.
4. After the eight decisions, freq steps to 1 (1 MHz). The logic waits 12 cycles (6 us) and then takes eight decisions. It takes all eight even after a below one.
5. If all eight were above, freq steps to 2 (0.5 MHz) and step 4 repeats. If any was below, freq goes back to the last code that held and done rises. Eight above decisions at 0.5 MHz also end the search, with freq at 2.

After done the state machine holds and every output stays as it is, even if clk keeps running.

Some worked cases, with times from E1:

| Case | Events | done |
|---|---|---|
| above from the start | freq 1 at E9 (4 us), freq 2 at E29 (14 us), done at E49 | 24.0 us, Normal, 0.5 MHz |
| above never | High at E48 (23.5 us), done at E128 | 63.5 us, High, 2 MHz |
| High holds at once | High at E48, freq 1 at E56, freq 2 at E76, done at E96 | 47.5 us, High, 0.5 MHz |
| a below decision in the 0.5 MHz check | as the first case, freq back to 1 at E49 | 24.0 us, Normal, 1 MHz |

## Sampling of above

The comparator is strobed by a gated copy of clk and decides on its rising edge, and its output holds between strobes. The logic samples above on the same rising edge of clk, so each sample is the decision strobed one edge earlier (0.5 us old). For example, after a frequency step on edge E the first counted decision is sampled on E + 13 and was strobed on E + 12, exactly 6 us after the step.

The hold margin of this path is the comparator's own clock-to-output delay plus the strobe gate's delay, since clk and strobe come from the same clock generator. The setup margin is nearly a whole cycle.

## Co-simulation

In ngspice the logic runs inside a d_cosim instance as a Verilator model. `cosim/calibration_cosim.sv` flattens the ports into one input and one output vector, because vlnggen does not keep the declared port order. The bits are in the pin order of the subcircuit.

| Vector | Bits, most significant first |
|---|---|
| in_bits[6:0] | clk, rst_n, above, force_en, force_mode, force_freq[1], force_freq[0] |
| out_bits[5:0] | mode, freq[1], freq[0], done, sense_enable, logic_clock_enable |

The library is built from source by

    make -f cosim/cosim.mk cosim

which `make sim` and `make test` call too. It runs `ngspice vlnggen` with Verilator's `-Wall` in build/cosim and leaves `build/cosim/calibration.so`. vlnggen names its output after a `.v` argument and finds none among `.sv` sources, so it writes `.so`, which the rule renames. It also exits with 0 when Verilator fails, so the rule relies on the missing file to stop make. A build takes about 10 s.

`netlist/calibration.spice` holds the subcircuit

    .subckt calibration clk rst_n above force_en force_mode force_freq1 force_freq0 vdd vss
    + mode freq1 freq0 done sense_enable logic_clock_enable

Each input passes through a kit sky130_fd_sc_hd__buf_1 before its adc_bridge, and each dac_bridge output drives a kit sky130_fd_sc_hd__buf_2 whose output is the pin, so the bridges' 1 ns ideal edges reach only kit cells. The adc_bridge thresholds are 0.4 vdd and 0.6 vdd, at least 0.64 V from either rail at every corner. Between them the bridge reports an unknown level, which the Verilator shim ignores, so the input keeps its last value. The dac_bridge swings from 0 to {vdd}, against node 0, so vss must be the deck's ground. The model names its library as `$ROOT/build/cosim/calibration.so`, which signoff replaces with the project's root. A deck run by hand outside signoff must replace it itself.

Note that the shim built by vlnggen keeps its table of previous outputs in a static array, so two instances of the same library in one ngspice run would share it. We read this in the shim's source and did not try it. Every deck should hold one calibration instance.

## Testbench

`benches/cosim.sp` (bench `cosim`) runs the subcircuit alone for 132 us. clk is a 2 MHz pulse through 100 Ohm with 2 ns edges, rst_n, above and the force pins come from sources through 100 Ohm, and the supply is {vdd} through 1 Ohm. Each output drives a kit sky130_fd_sc_hd__inv_1 as its next-stage load. Every stimulus moves halfway between clk edges.

| Time | Stimulus | Expected |
|---|---|---|
| 0 to 30 us | reset released at 1.1 us, above held high | Normal, 1 MHz from E9, 0.5 MHz from E29, done at E49 |
| 30 to 100 us | reset again (released at 31.1 us), above held low | High at E48, done at E128 with High at 2 MHz |
| 100 to 128 us | reset again (released at 101.1 us), above high, then low from 123 us | steps as in the first sequence, one below decision in the 0.5 MHz check, done at E49 with 1 MHz |
| 128 to 132 us | force_en high, force_mode 1, force_freq 3 and then 1 | mode 1 with freq 2, then freq 1 |

The deck reads all six outputs as one code at 21 times (during reset, before and after each step and after done) and compares it with the expected code. It also compares four event times with the cycle count (within 50 ns). Each difference prints a line and adds one to cosim_errors. The checks at 5.0 us and 5.5 us would catch a first decision that is not ignored, and the checks after each done show that the outputs hold while clk keeps running. Event times are printed from each release of rst_n, which comes 0.15 us before E1, so done after 49 edges reads 24.15 us plus the buffer and bridge delays.

The results were made by

    signoff sim signoff/gamut_rail.toml cosim --corner tt
    signoff sim signoff/gamut_rail.toml cosim --corner ss_cold
    signoff sim signoff/gamut_rail.toml cosim --corner ff_hot

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| normal_done_us | 24.154 | 24.154 | 24.154 |
| normal_mode, normal_freq | 0, 2 | 0, 2 | 0, 2 |
| high_mode_us | 23.654 | 23.654 | 23.654 |
| high_done_us | 63.654 | 63.654 | 63.654 |
| high_mode, high_freq | 1, 0 | 1, 0 | 1, 0 |
| fallback_done_us | 24.154 | 24.154 | 24.154 |
| fallback_mode, fallback_freq | 0, 1 | 0, 1 | 0, 1 |
| cosim_errors | 0 | 0 | 0 |

Each run takes about 33 s on one thread.

To see that the bench can fail, we built three altered copies of the logic outside the project and ran the same deck on each. A Normal timeout of 47 cycles gave cosim_errors = 4, a fallback that keeps the failed frequency gave 2, and clk and rst_n swapped in the wrapper gave 20. These copies are not kept.

We also ran `verilator --lint-only -Wall` (clean), compiled the RTL with Icarus (`iverilog -g2012`), and synthesised it with Yosys (read_slang, synth, then dfflibmap and abc on the typical sky130_fd_sc_hd Liberty). Yosys mapped it to 108 cells and 20 flip-flops with asynchronous reset or set, about 1030 um2, and its `check -assert` passed. The kit's OpenROAD flow is in `calibration_flow.md`, the cocotb bench around the model and the Icarus reset test in `calibration_bench.md`, and the whole circuit with the comparator and clock generator in the loop is the startup bench.
