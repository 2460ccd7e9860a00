# Proportional step across the bands

## Observed

The proportional step must be 30 ppm within plus or minus 25 % (22.5 to 37.5 ppm) at every band
and corner, with the segments that the logic selects from the band code. The logic enables one
unit for bands 0 to 20, two for 21 to 41 and three above. This mapping misses the window at
band 16 (typical and slow) and at band 48 (typical and fast), and no other mapping of one, two or
three units holds.

The steps below are the `prop_step_ppm_b<band>_s<units>` figures of the oscillator bench
(`signoff sim signoff/sentry.toml dco --corner tt`, then `ss` and `ff`, schematic), each at fine
code 0. Two and three units give 1.97 to 2.01 and 2.89 to 2.97 times one unit.

| Band | tt, 1 / 2 / 3 units (ppm) | ss, 1 / 2 / 3 units (ppm) | ff, 1 / 2 / 3 units (ppm) | Units selected |
|---|---|---|---|---|
| 0 | 28.1 / 56.5 / 83.3 | 25.1 / 49.7 / 73.7 | 32.3 / 64.3 / 94.7 | 1 |
| 16 | 21.1 / 41.8 / 62.0 | 19.8 / 39.1 / 58.1 | 26.0 / 51.1 / 75.4 | 1 |
| 32 | 15.7 / 31.0 / 46.0 | 14.6 / 28.9 / 43.0 | 18.4 / 36.5 / 53.7 | 2 |
| 48 | 13.8 / 27.2 / 40.3 | 11.2 / 22.2 / 32.9 | 15.5 / 30.5 / 45.1 | 3 |
| 63 | 12.1 / 23.9 / 35.3 | 9.5 / 18.9 / 28.0 | 12.6 / 24.4 / 36.3 | 3 |

At band 16 on the typical corner one unit gives 21.1 ppm and two give 41.8 ppm, so no count of
units holds there. The slow corner has the same gap at band 16 (19.8 and 39.1 ppm). At band 63,
three units give 36.3 ppm at fast, 1.2 ppm inside the window, which is about the spread of one
measured step.

## Cause

The unit's capacitance is fixed while the node's grows with the coarse code, so the step of one
unit falls 2.3 times (typical) to 2.6 times (slow) from band 0 to band 63. Consecutive counts of
units differ by a ratio of 2 or 1.5, while the window spans only 1.67. Corners take a further
share of the window, since at one band the fast step is 1.26 to 1.38 times the slow one. Over
the whole fine span of a band the step must hold at both ends of the span, and the window left
for one band across all three corners is only 1.23 to 1.24 wide (fit below).

For the bands between the five measured ones, the step of one unit was taken as a power of the
band's frequency, fitted at each corner to the five bands (exponent 0.69 at typical, 0.80 at
slow and 0.79 at fast, residuals within 8 %), with the frequencies at fine codes 0 and 255 from
the same runs' band tables. With this fit, bands 9 to 21 at typical, 5 to 15 at slow and 18 to
31 at fast have no count of one to three units that holds over their fine span.

## What the bank would need

Levels no more than about 1.2 times apart, from about 0.9 to 2.9 present units, so that at each
band one level lies within the window at every corner and fine code. With the fit above, a
proportional capacitor of one present unit that is always switched with the decision, plus four
binary segments of 1/8, 1/4, 1/2 and 1 unit, gives 1 to 2.875 units in steps of 1/8. Fourteen
band ranges (levels of 8 to 21 eighths, starting at bands 0, 3, 8, 13, 18, 23, 27, 33, 37, 42, 47,
52, 57 and 62) then hold the window with at least 6 % to spare at the
worst band, which is less than the fit's residual. Steps of 1/6 unit would leave 3.7 % and steps
of 1/5 unit 1.7 %.

This needs four segment lines in place of two, through the bank, its drivers, the oscillator,
the top level and the logic, and the step must then be measured at more than five bands.

## Fix

The tracking bandwidth later needed a step near 150 ppm instead of 30 ppm, and more at the high
ratios. The unit was raised about three times, and the segments now weigh two and three units,
so the logic selects 2, 3 or 5 units (see the note on the proportional step for the tracking
bandwidth, which gives the ranges and the measured steps). Levels 1.5 and 1.67 times apart still
hold no window at every band and corner, so the ranges are set from the bands that each corner
can reach with N = 16 to 31 and from the model's bandwidth at typical. The finer segments above
remain the way to a window at every band and corner.
