* gamut-rail bench library: loads and the converter's nominal input current

.param iout1=10u iout2=5u
* divider on Vout1, and the bottom-plate and junction charge of every plate swing
.param cplate=0.76p rdivider=4meg

.func draw_normal(vin, fsw) {1.5*iout1 + 0.5*iout2 + 1.5*vin/rdivider + 4*cplate*vin*fsw}
.func draw_high(vin, fsw) {2*iout1 + iout2 + 2*vin/rdivider + 4*cplate*vin*fsw}
