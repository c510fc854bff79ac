* gamut-rail bench library: clock, reference, enable, mode and divider select of the core
* Needs: vdd mode_level div1_level div0_level

* 8 MHz clock through 100 Ohm, 2 ns edges
vclk clk_src 0 pulse(0 {vdd} 20n 2n 2n 60.5n 125n)
rclk clk_src clk_in 100

vref_src ref_src 0 0.6
rref ref_src vref 10k

* enable_start={vdd} holds enable high from the operating point on
.param enable_delay=1n enable_start=0
venable enable_src 0 pulse({enable_start} {vdd} {enable_delay} 2n 2n 1 2)
renable enable_src enable 100

vmode mode_src 0 {mode_level*vdd}
rmode mode_src mode 100
vdiv1 div1_src 0 {div1_level*vdd}
rdiv1 div1_src div_sel1 100
vdiv0 div0_src 0 {div0_level*vdd}
rdiv0 div0_src div_sel0 100
