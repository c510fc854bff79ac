* gamut-rail: the analog core with its calibration logic

.include gamut_rail_core.spice
.include calibration.spice

.subckt gamut_rail vin vout1 vout2 vdd vss clk_in enable vref force_en force_mode force_freq1 force_freq0
+ mode freq1 freq0 done

xcore vin vout1 vout2 vdd vdd vdd vss clk_in enable vref mode freq1 freq0 sense_enable
+ logic_clock_enable above clk_logic gamut_rail_core

* enable doubles as the logic's reset
xlogic clk_logic enable above force_en force_mode force_freq1 force_freq0 vdd vss
+ mode freq1 freq0 done sense_enable logic_clock_enable calibration

.ends gamut_rail
