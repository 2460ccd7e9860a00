# Lock codes and start of the lockstep bench

The lockstep bench starts the whole transistor loop in lock. The logic is built with the corner's
lock codes for N = 31 as its reset values, in the tracking gear, and holds them in reset until the
first comparison, the third divided edge. The reference is placed 35 ps ahead of the divided edge
(late run) or 35 ps behind it (early run) at the detector's inputs, and the ten comparisons that
follow are judged. Every run starts from the operating point described in the note on the loop's
operating point (every node seeded from a solution at the default gmin).

## Ring alone against the loop's ring

### Seen

The codes fitted on the settling bench's ring deck (ring, banks, bias and follower loads) ran the
whole loop 523 ppm fast at tt (band 8, fine 125), 648 ppm fast at ss (band 0, fine 165) and
417 ppm fast at ff (band 17, fine 170). The phase moved 4 to 5 ps a cycle, and in the first runs,
held at 35 ps, the late run's decisions turned after eight cycles at tt and after seven at ss
(lockstep bench, schematic).

### Cause

The two decks load the ring differently. The ring deck hangs one follower on each tap, while the
loop has the divider, the output buffer and their wires. The loop's ring also starts 1,800 ppm
fast after its kick and comes within about 50 ppm of its final frequency only after some 10 ns.
The loop bench's preset error is taken over the first divided period, so it does not show the
offset either.

### Fix

The bench runs one phase run of the whole deck in reset at the fitted codes, measures the ring's
frequency after 11 ns, and moves the fine code by that error over the fit's fine step. The
divided edges of the new code are predicted from the change of period and are not run again. The
first comparison is the third divided edge, after the start's drift.

## Frequency correction of a cycle

The ring's frequency keeps drifting by about 17 ppm over the ten cycles at tt in both runs alike,
and the divided edges pull it for a short time at each edge. A cycle's correction is therefore
taken against the mean of both runs' frequency in that cycle. Each frequency is the divided
period's (31 ring periods), since edges inside a period miss the pull at its ends. The
proportional step is the difference of both runs' ring frequency from the second divided edge to
the first code move, when only the proportional capacitor differs.

## Figures

| Lockstep bench, schematic | tt | ss | ff |
|---|---|---|---|
| codes fitted on the ring deck (band, fine) | 8, 125 | 0, 165 | 17, 170 |
| whole deck's error at those codes (ppm) | 523 | 648 | 441 |
| lock codes after the phase run (band, fine) | 8, 127 | 0, 168 | 17, 173 |
| preset error at the lock codes (ppm) | 14.8 | -96.0 | -141.9 |
| divided periods not 31 ring periods (count_errors) | 0 | 0 | 0 |
| corrections against the decision (wrong_corrections) | 0 | 0 | 8 |
| decisions against the phase error | 0 | 0 | 0 |
| proportional step, one segment (step_ppm) | 19.26 | 26.12 | 8.80 |
| ring deck's step at the fitted codes, one unit (ppm) | 24.34 | 24.14 | 22.44 |
| model_error_pct against that stand-in (%) | 20.9 | 8.2 | 60.8 |
| phase at the first and last comparison, late run (ps) | 34.7, 32.4 | 34.5, 44.2 | 34.9, 44.4 |
| phase at the first and last comparison, early run (ps) | -34.5, -33.0 | -34.9, -20.3 | -34.6, -23.7 |
| CPU minutes (budget 8) | 8.9 | 8.7 | 11.1 |

The ring deck's step is the settling bench's three-unit step over three. It stands in for the
phase-domain model's step in model_error_pct until the model is fitted in the same job, so that
figure is not yet the model's agreement. The weak step and the wrong corrections at ff have a
note of their own. Every corner is over the architecture's 8 CPU minutes. Most of the time
goes to the two held runs of about 120 ns each; the ring deck's fit took about 1.7 minutes of
wall time at tt, and the phase run of 26 ns about one.
