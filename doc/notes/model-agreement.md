# Model settled twice as fast as the transistor loop

## Seen

From the transistor loop run at tt (`loop` bench, schematic, phase errors kept as
`tests/cases/model_loop_phase_tt.csv`) the phase error takes 16 reference cycles to fall from
61.4 ps to a quarter of it. The model from the same start (same build parameters, first compared
edge 61.4 ps late, ring scaled to the transistor ring's preset frequency, noiseless) took 8 cycles,
so model_error_pct was 50 % against 20 %.

## Cause

The model's ring was scaled to the wrong frequency. The loop bench took the preset's frequency
from the first divided period of its phase run, which starts with the ring's kick, and the ring
runs up to 1,800 ppm fast for about 10 ns after it (found by the lockstep bench). That period read
44.5 ppm fast, while the ring once settled runs 345 ppm slow at the preset codes. The transistor
loop therefore first has to turn a slow ring round, which is why its error rises for two cycles
(61.4, 64.7, 66.4 ps) before it falls.

Hand runs of the model on the stored transistor errors showed it: with the ring 350 ppm slow the
model's error follows the transistor loop's within a few picoseconds and reaches a quarter at
cycle 14. Giving fine changes the bank's time constant (15 and 33 ns) made the model overshoot to
-37 and -48 ps, against -18.5 ps on transistors, so the bank's settling is not the cause.

## Fix

The loop bench's phase run lasts 25 ns, and the preset's frequency is taken from the output clock
after 11 ns. The comparison's ring, detector offset and divider delay come from the model's own
block measurements at the corner (`model.measure.loop_blocks`), not from other benches' figures.

| Run (`signoff sim signoff/sentry.toml loop --corner tt`, schematic) | Preset error (ppm) | Model cycles | Transistor cycles | model_error_pct |
|---|---|---|---|---|
| before | 44.5 | 8 | 16 | 50 |
| after | -345.2 | 13 | 16 | 18.75 |

The lock rows did not move (61.44 ps, 10.90 ps, 5.02 ppm, 39.44 mW), and the bench took 17.5 CPU
minutes against 17.2 before.

## The model's own ring

Scaling the model's ring to the preset frequency of the transistor loop took a model parameter
from the run that the model is compared with, so the comparison now runs the ring fitted to the
model's own block measurements at the build's preset codes, unscaled. The quarter crossing is
interpolated linearly between the two comparisons about it, so the counts are fractional and one
cycle no longer moves the figure by a whole step of 1/16.

At band 8 fine 134 the model's ring runs 962 ppm slow, against 437 ppm for the whole loop's ring.
The model therefore slews further before it turns (95 ps against 70 ps at its peak) and reaches
a quarter of the start error after 27.9 cycles, against 17.5 on transistors, so model_error_pct
is 59.7 % against the row's 20 %. The 525 ppm between the two rings is the ring-alone offset on
the pending list.
(Loop bench at tt, schematic, working revisions 8315303 and 66f9521, which are not in the history (their work was committed as 020387b), 18.2 and 18.5 CPU minutes with the
comparison.)
