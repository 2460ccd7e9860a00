# Model settles twice as fast as the transistor loop

## Seen

From the transistor loop run at tt (`loop` bench, schematic, phase errors of the final clean-clone
CI run kept as `tests/cases/model_loop_phase_tt.csv`) the phase error takes 16 reference cycles to
fall from 61.4 ps to a quarter of it. The model from the same start (same build parameters, first
compared edge 61.4 ps late, ring scaled to the transistor ring's preset frequency, noiseless) takes
8 cycles, so model_error_pct is 50 % against 20 %.

## Cause

Not found. The transistor loop's error rises for two cycles (61.4, 64.7, 66.4 ps) and then falls
ever faster, from about 2 to about 6 ps a cycle over 15 cycles, as if each fine step reached the
ring over several cycles. The model's falls at once at about 6.6 ps a cycle. The harness lets the
bank settle after a band change only, while the bank's off drains recharge through about 100 kohm
on every code change (75 ns for a band hop at tt, dco bench). A hand trial that gave fine changes
the band's time constant was spoiled by the harness's first read of the codes at t = 0, and was
not kept. The model's ring comes
from the oscillator bench's README figures (fine LSB interpolated linearly in the band code, 215 ppm
at band 8), not from a measurement at band 8. The delay from the logic's codes through the bridges
and the bank drivers to the ring is not in the harness.

## Fix

None yet. The fine LSB at the preset band and the code-to-ring delay must be measured and the
comparison repeated.
