# Calibration picks

`make picks` runs the startup bench (whole circuit, logic in the loop) at Vin 0.6 and 1.0 V at tt and ff_hot, and
compares the logic's final mode and frequency with the steady bench's pick at the same points. `tools/compare_picks.py`
writes its table over this file.

No complete run is recorded yet. The one attempt of this session ran its four startup points with every bench at
reltol 1e-4, next to a CI run on the same machine, and all four hit the bench's 40-minute limit before they finished,
so they gave no pick. The steady bench's own picks at these points, from the CI runs of commits 957bed8 and 664e7f5 at the default
reltol, are below for reference. They are not a comparison with the logic.

| Corner | Vin (V) | Steady bench's pick | Logic's pick |
|---|---|---|---|
| tt | 0.6 | High 0.5 MHz | not run |
| tt | 1.0 | Normal 0.5 MHz | not run |
| ff_hot | 0.6 | High 0.5 MHz | not run |
| ff_hot | 1.0 | Normal 0.5 MHz | not run |

The startup bench at Vin 0.8 V, which is the startup_time row, ended on Normal 0.5 MHz at tt in a separate run
(Vout1 1.161 V at the end, the same as the steady bench's pick there).
