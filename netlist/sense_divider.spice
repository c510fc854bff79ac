* Vout1 sense divider, 4/7 tap with MIM filter

.subckt sense_divider vout1 vss sense

* Seven equal units of 0.69 x 181 um, about 571 kOhm each and 4.0 MOhm in all. The 0.69 um width
* keeps the ratio sigma near 1.4 mV on Vout1. Each unit is its own instance for its own mismatch draw.

* upper leg, three units
xtop1 vout1 top1 vss sky130_fd_pr__res_xhigh_po_0p69 l=181
xtop2 top1 top2 vss sky130_fd_pr__res_xhigh_po_0p69 l=181
xtop3 top2 sense vss sky130_fd_pr__res_xhigh_po_0p69 l=181

* lower leg, four units
xbottom1 sense bottom1 vss sky130_fd_pr__res_xhigh_po_0p69 l=181
xbottom2 bottom1 bottom2 vss sky130_fd_pr__res_xhigh_po_0p69 l=181
xbottom3 bottom2 bottom3 vss sky130_fd_pr__res_xhigh_po_0p69 l=181
xbottom4 bottom3 vss vss sky130_fd_pr__res_xhigh_po_0p69 l=181

* tap filter
* 1.1 pF on the 0.98 MOhm Thevenin resistance, about 1.1 us with the poly's own capacitance.
* The bottom plate is on vss, so its substrate parasitic does nothing.
xfilter sense vss sky130_fd_pr__cap_mim_m3_1 w=23 l=23

.ends sense_divider
