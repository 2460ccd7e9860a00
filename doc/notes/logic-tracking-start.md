# A start in the tracking gear cannot remove 50 ps in 100 cycles

## Seen

Started in the tracking gear from band 9 and fine 160 with 60 ps of phase error, the behavioural
loop at N = 31 still had 40 ps of error and 87 ppm of frequency error after 100 cycles
(behavioural loop bench, model).

## Cause

In tracking only the proportional capacitor acts at once. At band 9 it moves the phase by about
0.22 ps a cycle, and the tracking integral adds about 0.003 ps a cycle per cycle, so even from the
exact lock code 100 cycles remove at most about 37 ps. An integer preset is also up to half a
fine LSB (78 ppm at band 9) from lock, which is more than the proportional capacitor can hold.
Here the preset was 0.57 LSB low, and the phase drifted at 0.8 ps a cycle.

## Fix

None in the logic, since the gains follow from the tracking bandwidth. A bench that must settle
from 50 ps starts in the last acquisition gear (start gear 3), and the handover to tracking is
shown by a longer run. A bench started in lock in the tracking gear must expect the preset's
fraction of an LSB as a frequency error.
