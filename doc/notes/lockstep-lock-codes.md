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

## Shorter held runs

Measured on the bench with ten cycles each way from the third divided edge, the two held runs
of about 120 ns took 270 s of the run's wall time at tt (134 s each) and the bench took 10.4 to
12.5 CPU minutes a corner. The operating points cost 3 to 11 s each and the two logic builds
about 9 s each, so neither is worth sharing. Two changes bring the held runs to about half:

- The first comparison is the second divided edge. The reference is held on its side from the
  first divided edge on, since the source is periodic, so the proportional state holds from
  there and the ring's start-up after its kick is the same in both runs. The logic is released
  before the source's first edge, so the synchroniser lets it out at the second. The bench fails
  when the second divided edge is not the one after the reference's second edge.
- Each run was cut to four cycles for a while. The rows judge the ten-cycle transistor runs, so
  each run holds ten cycles again, counts eleven divided periods, and the bench stays over its
  budget (bench_time on the pending list).

The proportional step is still the difference of the two runs' ring frequency up to the first
code move, so step_ppm and model_error_pct keep their definition. With five cycles each way,
tt took 8.20 CPU minutes, ss 7.57 and ff 11.76, and with four, tt took 8.87, ss 8.13 and ff 11.22
(lockstep, schematic, on a machine shared with other jobs at a load average of 6 to 8). The
same held run took 123 to 152 s from one run to the next at tt, so the load moves these figures
by a quarter. At ff the held runs alone took 192 s each and the detector's sweep 106 s.

## Ring against the model

The phase run in reset at the model's start codes also gives `ring_offset_ppm`, the whole deck's
ring frequency after 11 ns against the model's ring at the same band and fine codes. The model's
frequency is weighted by the time that each proportional state holds in that window, taken from
the decision and the segment enables of the run.

| Lockstep bench, schematic, runs of four cycles each way | tt | ss | ff |
|---|---|---|---|
| model's start codes (band, fine) | 8, 140 | 0, 183 | 18, 88 |
| whole deck against 3.1 GHz at those codes (ppm) | -1,434.8 | -1,914.5 | -5,841.9 |
| whole deck against the model's ring at those codes (ring_offset_ppm) | 788.3 | -80.5 | -3,840.5 |
| lock codes after the phase run (band, fine) | 8, 133 | 0, 174 | 18, 59 |
| count_errors, wrong_corrections | 0, 0 | 0, 0 | 0, 0 |
| step_ppm, model_step_ppm | 191.5, 198.2 | 146.9, 146.3 | 178.9, 197.2 |
| model_error_pct | 3.37 | 0.43 | 9.27 |
| detector_offset_ps | 0.42 | -1.65 | 1.49 |
| CPU minutes (budget 8) | 8.87 | 8.13 | 11.22 |

The model's own preset sits below 3.1 GHz at its start codes (2,221 ppm at tt, from the ring
table of that run), because the preset interpolates the fine code linearly between fine 0 and
255 while the fitted period bows with the fine code.
