# Light rising after calibration

The logic calibrates once after enable. A chip that picked High at a low Vin keeps High when the light later rises,
and at Vin 1.0 V High would take Vout1 toward 1.9 V and the top plates toward 2.0 V, above vdd. The bench
`benches/light_rise.sp` (`make light-rise`) runs the whole circuit with its logic from discharged outputs with the
stack lit for Vin 0.65 V, then raises the photocurrent over 2 us at 75 us so that Vin reaches 1.0 V, and runs to
110 us.

## What was run

One run at tt on the extracted stage (`make light-rise`, commit df7bc44 with the bench run at the point vin=0.65 and
xtrtol=7). The logic tried Normal, saw Vout1 below its trip, moved to High and stepped down to 0.5 MHz, as at Vin
0.6 V in `doc/calibration_picks.md`. Then the light rose:

| Figure | Value |
|---|---|
| pick before the light rose | High, 0.5 MHz, done high |
| Vin and Vout1 before the light rose (70 to 74 us) | 0.639 V, 1.244 V |
| Vin, Vout1 and Vout2 at the end (106 to 110 us) | 0.999 V, 1.963 V, 0.981 V |
| mode at the end | High |
| highest Vout1 after the light rose | 1.966 V |
| highest top plate after the light rose | 1.979 V |

The case happens as the review expected. The logic keeps High, Vout1 settles at 1.96 V, 0.36 V above vout1_high's
1.60 V, and Vout2 at 0.98 V, 0.18 V above vout2_high's 0.80 V. The top plates reach 1.98 V, about 0.2 V above the
1.8 V supply of the core's thin-oxide switches.

Two earlier runs missed the case (`doc/failures.md`). The first sized its light for the High draw, and the second
ran at the corner's Vin of 0.8 V, so both kept Normal. In Normal the light rise is harmless: Vout1 settled at
1.475 V, inside its window.

## Operating limit

Until a tracking mode re-calibrates, High is safe only up to Vin 0.8 V. A system that may see the light rise after
a High pick must pulse enable to calibrate again once Vin passes 0.8 V. The datasheet will carry this limit.
