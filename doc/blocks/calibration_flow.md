# Calibration logic flow

The calibration logic (`rtl/calibration.sv`, see `calibration.md`) is placed and routed on sky130hd with the stock OpenROAD flow scripts (ORFS) in /opt/orfs/flow. Nothing from ORFS or the PDK is copied into the repository. The flow runs from synthesis (Yosys with the slang frontend) through floorplan, placement, clock tree synthesis, global and detailed routing, and then reads its figures from the routed database.

## Running the flow

From the project's root:

    python3 flow/run_flow.py

The script empties `build/flow/run`, copies the design configuration, the SDC, the padding hook and the RTL into `build/flow/run/design`, and runs `make route` in $FLOW_HOME with WORK_HOME set to the run folder. FLOW_HOME defaults to /opt/orfs/flow and PDK_ROOT to /opt/pdk. HOME is pointed at the run folder too, because Yosys writes a history file there. Every tool is limited to two threads (NUM_CORES = 2).

After routing, three fresh OpenROAD sessions each load exactly one Liberty corner and the committed SDC, extract parasitics with OpenRCX and the platform's rules, and print their figures. The script prints them as `name = value` lines. It exits with 1 and a one-line reason on stderr if a step fails or a figure is missing, so a missing report never reads as zero. Logs are `build/flow/run/flow.log` and `build/flow/run/report_{slow,fast,typical}.log`, and the ORFS logs and reports are in the usual `logs/`, `reports/` and `results/` trees under the run folder.

| File | Contents |
|---|---|
| flow/config.mk | ORFS design configuration |
| flow/calibration.sdc | constraints, read by the flow and by the report sessions |
| flow/conb_padding.tcl | placement padding for conb_1, sourced before each legalisation |
| flow/report.tcl | timing, power and geometry of the routed design at one corner |
| flow/run_flow.py | the flow and its figures |

A whole run takes about 1 min of wall time and 74 s of CPU time.

## Constraints

clk is the 2 MHz logic clock from the clock generator, so the period is 500 ns. Clock uncertainty is 0.2 ns for setup and 0.05 ns for hold. Every input is driven by a sky130_fd_sc_hd__buf_1 and every output carries 10 fF, about a kit buffer and its wire.

The comparator is strobed by clk gated by sense_enable, and the logic samples above on the same rising edge. So above only moves after that edge, by the delay of the strobe gate and the comparator's decision, and each sample is the decision of the previous edge. The hold margin of the above path is exactly that delay. The comparator bench (`benches/comparator.sp`, schematic, 10 mV overdrive) gave 2.2 ns at ff_hot, 4.6 ns at tt and 37.8 ns at ss_cold, and the SDC sets the maximum input delay of above to 100 ns, well over the slowest decision and well inside the period.

The minimum input delay of above is 1.2 ns. It stays 0.13 ns under the fastest decision we measured, 1.335 ns from the rising edge of clk to above falling with inp 500 mV under inn, at ff, 1.98 V and 0 C (`signoff sim tools/records.toml comparator_fast --corner ff_cold`, schematics of the comparator and the clock generator, 20 ps largest step). That figure counts the 52 ps of the strobe gate, because the strobe is made from the same clk_logic net that clocks the logic.

rst_n comes from the enable pin and has no timing relation to clk. It gets a 20 ns bound (set_max_delay with -ignore_clock_latency) so that its net stays short, and its removal checks are dropped. rst_n also gates the test override, so it reaches mode and freq through gates. Those outputs change only with enable, which also holds the clock generator's ring in reset, so that path is false. The force pins are static test pins. They are timed as if they moved on clk, which is stricter than they need.

The clock generator latches sense_enable and logic_clock_enable while clk is low, so every output must settle within the high phase (output delay 250 ns). Those latches are closed while the outputs move, so the minimum output delay is 0.

The flow repairs at both sign-off corners (CORNERS = slow fast, with ss_100C_1v60 and ff_n40C_1v95) with a hold margin of 0.1 ns. The logic has one conb_1 (the tie-low of the one-hot FIRST state register), and a conb_1 next to some cells breaks the kit's npc.2 rule. flow/conb_padding.tcl keeps one site free on either side of it before detailed placement, CTS and global routing.

## Figures

Slack is the worst of setup and hold over every timed path, with clocks propagated and a 5% derate (set_timing_derate -early 0.95 -late 1.05). The slow figure uses ss_100C_1v60 alone and the fast one ff_n40C_1v95 alone. Route violations are the detailed router's count after its last iteration (detailedroute__route__drc_errors in the 5_2_route metrics).

Power is read at tt_025C_1v80 with clk at 2 MHz, as during calibration. Every net and the above input are given 0.1 transitions per clock cycle, and the static pins (rst_n and the force pins) none. On the 20 registers that is two toggles per cycle, about what the timer makes by itself while the logic hunts (its bits toggle 1 + 1/2 + 1/4 + ... times per cycle). OpenSTA's own activity propagation was not used, because around the timer's feedback it gives most registers half a toggle per cycle. After done the clock and the strobe are stopped, so the logic draws only leakage. That figure is the leakage column of the same report, which averages each cell's states.

cell_count counts every instance except tap, filler and decap cells. core_area_um2 is the area of the core box.

## Results

The figures were made by `python3 flow/run_flow.py` in the work tree, on the RTL with the override gated by rst_n and the SDC above. An earlier run through `signoff sim` with the flow bench added to a copy of `signoff/gamut_rail.toml`, on the RTL before that change, gave the same slack within 10 ps.

| Figure | Value | Worst path |
|---|---|---|
| slack_slow_ns (ss_100C_1v60) | 0.780 | hold, mode_setting to itself |
| slack_fast_ns (ff_n40C_1v95) | 0.213 | hold, mode_setting to itself |
| setup slack, slow and fast (ns) | 19.30, 19.71 | rst_n to the FIRST register, against the 20 ns bound |
| route_violations | 0 | |
| power_2mhz_uw (tt_025C_1v80) | 3.58 | |
| leakage_nw (tt_025C_1v80) | 0.70 | |
| cell_count | 163 | |
| core_area_um2 | 2734 | |

The register-to-register setup slack is nearly the whole period and is not listed. The first run with the gated override failed setup by 231 ns, because the 20 ns bound on rst_n and the 250 ns output delay then applied to the new path from rst_n to mode and freq. `doc/failures.md` keeps it.

## Limits of these figures

The parasitics come from the platform's single OpenRCX rule set at both corners, while sign-off would take the slow corner with maximum and the fast corner with minimum RC. No GDS is written, because the flow stops after routing, so there is no KLayout DRC or LVS here. The power is an estimate from the stated activity, not from a simulation of the netlist.
