# Model settles twice as fast as the transistor loop

## Seen

From the transistor loop run at tt (`loop` bench, schematic, phase errors of the final clean-clone
CI run kept as `tests/cases/model_loop_phase_tt.csv`) the phase error takes 16 reference cycles to
fall from 61.4 ps to a quarter of it. The model from the same start (same build parameters, first
compared edge 61.4 ps late, ring scaled to the transistor ring's preset frequency, noiseless) takes
8 cycles, so model_error_pct is 50 % against 20 %.

## Cause

Not found. The transistor loop's error rises for two cycles (61.4, 64.7, 66.4 ps) before it falls at
about 5 ps a cycle, while the model's falls at once at about 6.6 ps a cycle. The model's ring comes
from the oscillator bench's README figures (fine LSB interpolated linearly in the band code, 215 ppm
at band 8), not from a measurement at band 8. The delay from the logic's codes through the bridges
and the bank drivers to the ring is not in the harness.

## Fix

None yet. The fine LSB at the preset band and the code-to-ring delay must be measured and the
comparison repeated.
