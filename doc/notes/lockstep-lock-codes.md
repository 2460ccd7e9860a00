# Lock codes and start of the lockstep bench

The lockstep bench starts the whole transistor loop in lock. The logic is built with the corner's
lock codes for N = 31 as its reset values, in the tracking gear, and holds them in reset until the
first comparison. The reference is placed 35 ps ahead of the divided edge (late run) or 35 ps
behind it (early run) at the detector's inputs, and the ten comparisons that follow are judged.

## Ring alone against the loop's ring

### Seen

The codes fitted on the settling bench's ring deck (ring, banks, bias and follower loads) ran the
whole loop 523 ppm fast at tt (band 8, fine 125) and 648 ppm fast at ss (band 0, fine 165), so the
phase moved 4 to 5 ps a cycle. In the first runs, held at 35 ps, the late run's decisions turned
after eight cycles at tt and after seven at ss (lockstep bench, tt and ss, schematic).

### Cause

The two decks load the ring differently. The ring deck hangs one follower on each tap, while the
loop has the divider, the output buffer and their wires. The loop's ring also starts 1,800 ppm
fast after its kick and comes within about 50 ppm of its final frequency only after some 10 ns.
The loop bench's preset error is taken over the first divided period, so it does not show this
offset either.

### Fix

The bench runs one phase run of the whole deck in reset at the fitted codes, measures the ring's
frequency after 11 ns, and moves the fine code by that error over the fit's fine step. The
divided edges of the new code are predicted from the change of period and are not run again. At
tt the fine code moved from 125 to 127 and the preset error fell to 15 ppm. The first comparison
is the third divided edge, after the start's drift.

## Frequency correction of a cycle

The ring's frequency keeps drifting by about 17 ppm over the ten cycles in both runs alike, and the
divided edges pull it for a short time at each edge. A cycle's correction is therefore taken
against the mean of both runs' frequency in that cycle. Each frequency is the divided period's
(31 ring periods); edges inside a period miss the pull at its ends. The proportional step is the
difference of both runs' ring frequency from the second divided edge to the first code move, when
only the proportional capacitor differs.

| Figure at tt (lockstep bench, schematic) | Value |
|---|---|
| late minus early, per cycle (ppm) | 17 to 26, and 215 in the cycle where the late run's fine code dithered down |
| proportional step, one segment (ppm) | 19.1 |
| ring bench's step at the fitted codes, one unit (ppm) | 24.3 |

The loop's step is 21 % below the ring bench's. The ring bench drives the proportional input
from an ideal 1.2 V source through 1 kohm, while the loop drives it from the detector's converter,
and the difference has not been traced yet.
