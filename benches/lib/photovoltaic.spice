* gamut-rail bench library: photovoltaic stack and output loads

* Four series cells. Each cell is a photocurrent source across a diode (N 1.5,
* IS 1.36 uA held flat over temperature) and a 1 MOhm shunt, behind 100 Ohm.
* The photocurrent is solved at the run's own temperature, so that the
* stack's terminal sits at vtarget while it delivers idraw:
*   vj  = vtarget/4 + idraw*rseries
*   iph = idraw + is*(exp(vj/(n*vt)) - 1) + vj/rshunt,   vt = k*T/q
.subckt pv_stack plus minus vtarget=0.8 idraw=17.5u
.param is=1.36u n=1.5 rseries=100 rshunt=1meg
.param vj={vtarget/4 + idraw*rseries}

xcell0 plus node1 pv_cell vj={vj} idraw={idraw} is={is} n={n} rseries={rseries} rshunt={rshunt}
xcell1 node1 node2 pv_cell vj={vj} idraw={idraw} is={is} n={n} rseries={rseries} rshunt={rshunt}
xcell2 node2 node3 pv_cell vj={vj} idraw={idraw} is={is} n={n} rseries={rseries} rshunt={rshunt}
xcell3 node3 minus pv_cell vj={vj} idraw={idraw} is={is} n={n} rseries={rseries} rshunt={rshunt}
.ends pv_stack

.subckt pv_cell plus minus vj=0.2 idraw=17.5u is=1.36u n=1.5 rseries=100 rshunt=1meg
* temper is the run's temperature in C
bphoto minus junction i={idraw + is*(exp(vj/(n*1.380649e-23*(temper+273.15)/1.602176634e-19)) - 1) + vj/rshunt}
dcell junction minus pv_diode
rshunt junction minus {rshunt}
rseries junction plus {rseries}
.model pv_diode d(is={is} n={n} xti=0 eg=1e-9 rs=0)
.ends pv_cell

* Output load: i0 that fades to zero near 0 V, so discharged rails start cleanly
.subckt rail_load plus minus i0=10u
bsink plus minus i={i0*tanh(v(plus, minus)/0.05)}
.ends rail_load
