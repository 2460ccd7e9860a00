# Ring frequency against the time step in the ripple bench

The ripple bench runs the whole transistor loop at tt from the lock codes in the tracking gear,
with the reference placed on the divided edge at the detector's inputs. A sinusoid of 10 mVpp at
20 MHz is added to both 2.5 V pins (vdd and vdd_osc) from the first comparison on, and the output's
time-interval error is taken over the next 100 ns (two ripple periods, ten reference cycles)
against an ideal 3.1 GHz clock, with its mean removed. Steps are limited to 200 a ring cycle.

## Seen

The first run took its lock codes from a phase run at 50 steps a ring cycle and then ran at 200.
The ring ran 1,453 ppm fast, the phase error reached 177 ps and the time-interval error 145 ps
peak to peak (ripple bench at tt, schematic).

## Cause

Trap integration slows a ring more at coarse steps. The same codes (band 8, fine 125) ran the
whole deck 523 ppm fast at 50 steps a cycle and 2,015 ppm fast at 200, a shift of about
1,490 ppm. That is close to trap's phase error of a sampled oscillation, (2 pi / steps)^2 / 12 or
1,300 ppm at 50 steps.

## Fix

The phase run that corrects the fine code runs at the same step as the run that follows. With
the codes found at 200 steps (band 8, fine 134), the loop held lock through the ripple.

| Ripple bench at tt, schematic | Value |
|---|---|
| peak-to-peak time-interval error (ps) | 5.13 |
| rms time-interval error (ps) | 1.56 |
| its 20 MHz component, amplitude (ps) | 2.0 |
| ripple on vdd (mVpp) | 10 |
| largest phase error at the detector (ps) | 3.5 |
| mean frequency error over the window (ppm) | -18.8 |
| CPU minutes (budget 20) | 12.0 |

The figures are those of the final revision, whose seeding operating point is solved at a gmin
of 1e-11 S (the run before it, at 1e-12 S, gave the same figures within 0.01 ps and took 13.9
CPU minutes). The 20 MHz component was fitted by hand to the bench's output edges together with
a line, and the rest of the error is 0.57 ps peak to peak. The 20 MHz component includes the
output buffer's delay modulation as well as the ring's, since both pins carry the ripple, and the
bias cell's pin with them.

The shift matters beyond this bench. Frequencies from runs at 50 steps a ring cycle read about
0.13 % low, and codes found at one step do not carry over to runs at another.
