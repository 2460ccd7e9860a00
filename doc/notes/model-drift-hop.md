# Lock lost after a tracking band hop at ff

## Seen

The model bench's drift case at ff (`signoff sim signoff/sentry.toml model --corner ff`, stand-in
block figures, schematic) drifts the ring by 200 ppm a millisecond from the preset codes at N = 31
(band 16, fine 93). The tracking hop comes at cycle 15,353 (band 16 to 17, fine 239 to 68), lock is
lost 709 cycles later, and the automatic relock from the preset band locks and drops again every
1,024 cycles to the end of the run, with alarm_freq raised (11,953 cycles locked off or alarmed).
At tt and ss the same case hops once or twice and keeps lock without an alarm.

## Cause

The hop re-centres the fine code by a fixed 171 codes. In the fitted stand-in ring one band is
114 to 163 codes (ff 114 to 137), so band 17 at fine 68 runs about 0.9 % off the frequency that
band 16 at fine 239 had. The returned gear does not capture that residual, and the loop slips
cycles, which the locked edge count catches. The case runs without the band search, so that the
search's own misses stay out of it, and the relock starts at the preset band, which the drift has
already left. The README's least fine span (1.51, 1.33 and 1.68 bands at tt, ss and ff)
puts the true figure at 152 to 192 codes a band at the worst band, so the hop's step can miss by
about 20 codes (0.4 %) even on the measured ring.

## Fix

None in the model. The hop span must follow the measured codes a band (a table by band, or the
code difference the loop settles at after the hop).
