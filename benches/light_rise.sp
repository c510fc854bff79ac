* gamut-rail light rise after calibration: done in High at Vin 0.65 V, then the light rises to 1.0 V

.include ../netlist/gamut_rail.spice
.include lib/photovoltaic.spice
.include lib/conditions.spice

.param vin=0.65 vdd=1.8
* signoff's corner sets vin after this line, so make light-rise runs the bench --at vin=0.65
.param vin_later=1.0 t_enable=1u t_light=75u t_end=110u
* The first light is sized for the Normal draw, so that Vin sits near 0.65 V while the logic tries
* Normal. Sized for the High draw it let Vin climb to 0.81 V, and the logic kept Normal.
.param idraw={draw_normal(vin, 2meg)} idraw_later={draw_high(vin_later, 0.5meg)}

* Photocurrent of one cell moves from the value that holds vin to the value that holds
* vin_later, over 2 us, with the same formula as pv_cell.
.subckt pv_cell_lit plus minus vj=0.16 vj_later=0.25 idraw=25u idraw_later=30u t_light=75u
.param is=1.36u n=1.5 rseries=100 rshunt=1meg
bphoto minus junction i=idraw + is*(exp(vj/(n*(temper+273.15)*8.617333e-5)) - 1) + vj/rshunt + (idraw_later - idraw + is*(exp(vj_later/(n*(temper+273.15)*8.617333e-5)) - exp(vj/(n*(temper+273.15)*8.617333e-5))) + (vj_later - vj)/rshunt)*min(max((time - t_light)/2u, 0), 1)
dcell junction minus pv_diode
rshunt junction minus {rshunt}
rseries junction plus {rseries}
.model pv_diode d(is={is} n={n} xti=0 eg=1e-9 rs=0)
.ends pv_cell_lit

.param vj={vin/4 + idraw*100} vj_later={vin_later/4 + idraw_later*100}
xcell0 vin node1 pv_cell_lit vj={vj} vj_later={vj_later} idraw={idraw} idraw_later={idraw_later} t_light={t_light}
xcell1 node1 node2 pv_cell_lit vj={vj} vj_later={vj_later} idraw={idraw} idraw_later={idraw_later} t_light={t_light}
xcell2 node2 node3 pv_cell_lit vj={vj} vj_later={vj_later} idraw={idraw} idraw_later={idraw_later} t_light={t_light}
xcell3 node3 0 pv_cell_lit vj={vj} vj_later={vj_later} idraw={idraw} idraw_later={idraw_later} t_light={t_light}

xload1 vout1 0 rail_load i0={iout1}
xload2 vout2 0 rail_load i0={iout2}

vsupply supply_src 0 {vdd}
rsupply supply_src vdd 1

vclk clk_src 0 pulse(0 {vdd} 20n 2n 2n 60.5n 125n)
rclk clk_src clk_in 100
vref_src ref_src 0 0.6
rref ref_src vref 10k
venable enable_src 0 pwl(0 0 {t_enable} 0 {t_enable+2n} {vdd})
renable enable_src enable 100
vforce force_src 0 0
rforce_en force_src force_en 100
rforce_mode force_src force_mode 100
rforce_freq1 force_src force_freq1 100
rforce_freq0 force_src force_freq0 100

xtop vin vout1 vout2 vdd 0 clk_in enable vref force_en force_mode force_freq1 force_freq0
+ mode freq1 freq0 done gamut_rail

xmode mode 0 0 vdd vdd mode_out sky130_fd_sc_hd__buf_1
xfreq1 freq1 0 0 vdd vdd freq1_out sky130_fd_sc_hd__buf_1
xfreq0 freq0 0 0 vdd vdd freq0_out sky130_fd_sc_hd__buf_1
xdone done 0 0 vdd vdd done_out sky130_fd_sc_hd__buf_1

.ic v(vin)={vin} v(vout1)=0 v(vout2)=0
.ic v(xtop.xcore.t0)=0 v(xtop.xcore.t1)=0 v(xtop.xcore.t2)=0 v(xtop.xcore.t3)=0
.ic v(xtop.xcore.b0)=0 v(xtop.xcore.b1)=0 v(xtop.xcore.b2)=0 v(xtop.xcore.b3)=0

.option reltol=1e-4
.option klu
* the truncation tolerance of every other bench (see the startup bench)
.option xtrtol=7
.tran 5n {t_end} 0 20n
.save v(vin) v(vout1) v(vout2) v(done) v(mode) v(freq1) v(freq0) i(vsupply)
.save v(xtop.xcore.t0) v(xtop.xcore.t1) v(xtop.xcore.t2) v(xtop.xcore.t3)

* before the light rises, and at its end
.meas tran mode_before find v(mode) at='t_light - 1u'
.meas tran freq1_before find v(freq1) at='t_light - 1u'
.meas tran freq0_before find v(freq0) at='t_light - 1u'
.meas tran done_before find v(done) at='t_light - 1u'
.meas tran vin_before_v avg v(vin) from='t_light - 5u' to='t_light - 1u'
.meas tran vout1_before_v avg v(vout1) from='t_light - 5u' to='t_light - 1u'
.meas tran vin_end_v avg v(vin) from='t_end - 4u' to=t_end
.meas tran vout1_end_v avg v(vout1) from='t_end - 4u' to=t_end
.meas tran vout2_end_v avg v(vout2) from='t_end - 4u' to=t_end
.meas tran mode_end find v(mode) at='t_end - 10n'
.meas tran vout1_peak_v max v(vout1) from=t_light to=t_end
.meas tran t0_peak_v max v(xtop.xcore.t0) from=t_light to=t_end
.meas tran t1_peak_v max v(xtop.xcore.t1) from=t_light to=t_end
.meas tran t2_peak_v max v(xtop.xcore.t2) from=t_light to=t_end
.meas tran t3_peak_v max v(xtop.xcore.t3) from=t_light to=t_end
.meas tran supply_current_end avg i(vsupply) from='t_end - 4u' to=t_end

.end
