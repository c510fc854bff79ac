# Design failures

Each entry is a failure met while designing, with its cause and its fix.

## Switch dead zone at ss_cold

The first cut of the power stage (plain transmission gates, tin 6/6 um, bin 4/6 um) met 2 kOhm at tt and ff_hot, but
at ss_cold, 1.62 V the switch bench gave 16.3 kOhm for tin and 7.0 kOhm for bin near 0.9 V. Both devices are near
threshold there with body effect. Widening alone would take about 70 um a switch and cost several uW of gate drive at
2 MHz. Fix still open: the constant-Vgs bootstrap on the tin and bin NMOS.

## Function bench ran its transient twice

A deck with `.tran` in the netlist and `run` in its `.control` block runs the transient again in batch mode after the
block ends, and the second pass prints its parameter measures as failed. Fix: the block ends with `quit`, and the
Vin check takes its own `meas` inside the block.
