* Calibration logic through d_cosim, with kit buffers on every bridge

.subckt calibration clk rst_n above force_en force_mode force_freq1 force_freq0 vdd vss
+ mode freq1 freq0 done sense_enable logic_clock_enable

* Input buffers
xbuffer_clk clk vss vss vdd vdd clk_buffered sky130_fd_sc_hd__buf_1
xbuffer_rst_n rst_n vss vss vdd vdd rst_n_buffered sky130_fd_sc_hd__buf_1
xbuffer_above above vss vss vdd vdd above_buffered sky130_fd_sc_hd__buf_1
xbuffer_force_en force_en vss vss vdd vdd force_en_buffered sky130_fd_sc_hd__buf_1
xbuffer_force_mode force_mode vss vss vdd vdd force_mode_buffered sky130_fd_sc_hd__buf_1
xbuffer_force_freq1 force_freq1 vss vss vdd vdd force_freq1_buffered sky130_fd_sc_hd__buf_1
xbuffer_force_freq0 force_freq0 vss vss vdd vdd force_freq0_buffered sky130_fd_sc_hd__buf_1

* Into the digital domain
* Thresholds track vdd and stay at least 0.64 V from either rail at every corner.
ainputs [clk_buffered rst_n_buffered above_buffered force_en_buffered force_mode_buffered
+ force_freq1_buffered force_freq0_buffered]
+ [clk_digital rst_n_digital above_digital force_en_digital force_mode_digital
+ force_freq1_digital force_freq0_digital] input_bridge
.model input_bridge adc_bridge in_low={0.4*vdd} in_high={0.6*vdd}

* Verilated logic
* Vector nodes are listed from the most significant bit down. The library path is
* written with $ROOT, which signoff replaces, so a deck run by hand must replace it too.
alogic [clk_digital rst_n_digital above_digital force_en_digital force_mode_digital
+ force_freq1_digital force_freq0_digital]
+ [mode_digital freq1_digital freq0_digital done_digital sense_enable_digital
+ logic_clock_enable_digital] calibration_logic
.model calibration_logic d_cosim simulation="$ROOT/build/cosim/calibration.so"

* Back to analog
* dac_bridge drives against node 0, so vss must be the deck's ground.
aoutputs [mode_digital freq1_digital freq0_digital done_digital sense_enable_digital
+ logic_clock_enable_digital]
+ [mode_bridged freq1_bridged freq0_bridged done_bridged sense_enable_bridged
+ logic_clock_enable_bridged] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}

* Output buffers
xbuffer_mode mode_bridged vss vss vdd vdd mode sky130_fd_sc_hd__buf_2
xbuffer_freq1 freq1_bridged vss vss vdd vdd freq1 sky130_fd_sc_hd__buf_2
xbuffer_freq0 freq0_bridged vss vss vdd vdd freq0 sky130_fd_sc_hd__buf_2
xbuffer_done done_bridged vss vss vdd vdd done sky130_fd_sc_hd__buf_2
xbuffer_sense_enable sense_enable_bridged vss vss vdd vdd sense_enable sky130_fd_sc_hd__buf_2
xbuffer_logic_clock_enable logic_clock_enable_bridged vss vss vdd vdd logic_clock_enable
+ sky130_fd_sc_hd__buf_2

.ends
