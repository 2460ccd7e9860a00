# Band hop fit of the model's block measurements

## Seen

With chgtol 1e-17 in every run, the model bench stopped at tt and ff in its block measurements
with "band hop: the tail is no exponential" (102 ppm rms at tt and 31 ppm at ff, against the
fit's 20), and so gave no model figure at those corners (`model` bench, schematic). The hop run
stepped at 25 steps a ring cycle, about 21 ps at 1.84 GHz.

## Cause

Once truncation control binds, the time grid of a run at so coarse a maximum step is no longer
regular, and the interpolated edge times carry errors of a few picoseconds. The running frequency
over 32 cycles then scatters by about 150 ppm about the exponential.

## Fix

The supply, kick and hop runs of the model's block measurements take the step rule as well, a
maximum step of at most 6.45 ps. The hop's tail then fits within the 20 ppm at tt, ss and ff
(`model` bench, schematic, in the clean-clone CI run named in the README).
