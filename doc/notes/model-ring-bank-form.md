# The bank is not binary in the ring's period

## Seen

The model's ring, a polynomial in the band code fitted to bands 0, 16, 32, 48 and 63, misses the
oscillator bench's own table by up to 11,659 ppm (band 31, fine 0). Six binary weights and a base
fitted to every band of the same table miss it by up to 26,804 ppm, so a capacitance for each band
bit follows the bank worse than the polynomial. Weights fitted to the bands that identify them
(0, 1, 2, 4, 8, 16, 32 and 63, at both fine rails) miss their own points by up to 36,450 ppm and
the table by up to 70,560 ppm (band 7, fine 0). A polynomial in the band code of up to
the fourth power added to the six weights still misses by 1,634 ppm with every band fitted. Six
weights whose sum, the linear period, passes through a cubic (a period that bows with the total
capacitance) miss by 4,581 ppm with every band fitted and by 7,057 ppm when fitted to bands 0, 1,
2, 4, 8, 16, 31, 32, 48 and 63 (the `dco` bench's table at tt with the stand-in followers, fitted
by hand).

| Bit | Period step, least (ps) | Period step, most (ps) | Most over least |
|---|---|---|---|
| 0 | 8.36 | 11.83 | 1.42 |
| 1 | 16.16 | 22.31 | 1.38 |
| 2 | 32.39 | 42.90 | 1.32 |
| 3 | 65.61 | 83.29 | 1.27 |
| 4 | 136.40 | 163.90 | 1.20 |
| 5 | 286.55 | 321.30 | 1.12 |

Each row gives the period step of one bit at fine 0, over every code of the other five bits
(`dco` bench, tt, schematic, with the real tap loads of the note on them). The step from band 31 to 32 is 3.57 ps against
8.90 ps from band 0 to 1.

## Cause

A bit's step in period grows with the capacitance already on the node, by up to 42 %, so the
period is not a sum of one term a bit, and a band step that flips several bits is not the sum of
their steps at band 0. The off state of each bit hangs on the shared bias line, which moves with
the number of bits that are on, which adds a further term of the whole code.

## Fix

None yet. The fit keeps its binary form (`band_form="binary"` makes it a must), but the model
bench still fits the polynomial to its five bands, since the binary weights would miss its own
points by far more than its 500 ppm tolerance. The oscillator bench prints both misses against
its full table (model_ring_error_ppm and bank_binary_error_ppm). A ring model that follows the
bank within 500 ppm needs a period for every band, which the model bench does not measure.
