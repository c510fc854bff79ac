current_design calibration

set period 500.0

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Comparator decision
# The comparator is strobed from the same clk edge that samples above, through the clock generator's
# strobe gate, so above moves only after that gate and the comparator's decision. The fastest case
# is 1.335 ns from clk to above (ff, 1.98 V, 0 C, inp 500 mV under inn, above falling, schematic),
# from signoff sim tools/records.toml comparator_fast --corner ff_cold. The strobe gate is 52 ps of
# it. The minimum keeps 0.13 ns under that case, and the maximum leaves margin over the slowest
# decision (37.8 ns at ss_cold, 10 mV overdrive).
set_input_delay -clock clk -min 1.2 [get_ports above]
set_input_delay -clock clk -max 100.0 [get_ports above]

# Asynchronous reset
# rst_n comes from the enable pin with no relation to clk. A bound keeps its net short, and the
# removal checks are dropped because its release cannot be timed against clk.
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_max_delay 20.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# rst_n also gates the test override, so it reaches mode and freq through gates. They change only
# with enable, which also holds the clock generator's ring in reset, and div_sel is retimed there,
# so that path has no relation to clk.
set_false_path -from [get_ports rst_n] -to [all_outputs]

# Static test pins
# The force pins are set before a test and then held. They are timed as if they moved on clk, which
# is stricter than they need.
set_input_delay -clock clk 0.0 [get_ports {force_en force_mode force_freq[*]}]

# Outputs
# The clock generator's enable latches open while clk is low, so every output must settle within
# the high phase. The latches are closed when the outputs move, so they need no hold time.
set_output_delay -clock clk -max [expr {$period / 2}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
