* gamut-rail steady point: the eight decisions strobed after t_settle
* Needs: t_settle t_stop

* the latch holds each decision until the strobe falls
.meas tran decision_1 find v(above) when v(xcore.strobe)='vdd/2' fall=1 td=t_settle
.meas tran decision_2 find v(above) when v(xcore.strobe)='vdd/2' fall=2 td=t_settle
.meas tran decision_3 find v(above) when v(xcore.strobe)='vdd/2' fall=3 td=t_settle
.meas tran decision_4 find v(above) when v(xcore.strobe)='vdd/2' fall=4 td=t_settle
.meas tran decision_5 find v(above) when v(xcore.strobe)='vdd/2' fall=5 td=t_settle
.meas tran decision_6 find v(above) when v(xcore.strobe)='vdd/2' fall=6 td=t_settle
.meas tran decision_7 find v(above) when v(xcore.strobe)='vdd/2' fall=7 td=t_settle
.meas tran decision_8 find v(above) when v(xcore.strobe)='vdd/2' fall=8 td=t_settle
.meas tran vin_decided_v avg v(vin) from=t_settle to=t_stop
