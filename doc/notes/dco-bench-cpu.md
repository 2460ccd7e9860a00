# Oscillator testbench CPU time

## Observed

The first oscillator testbench ran 10 ns for each of the 128 band runs, as planned, and one run at band 0 took about 74 s of CPU. Shortened runs, nodesets and shared code drivers later brought it to 7.0 CPU minutes at the fast corner and 8.9 at the slow corner, against a budget of 8, before the band hop was added.

Single runs of the sweep deck, read with `rusage all`, showed where the time goes.

| Corner | CPU a time point | Newton iterations a time point | Operating point from nodesets |
|---|---|---|---|
| tt | 4.1 ms | 3.8 | 13 iterations, direct |
| ss | 4.6 ms | 4.0 | 400 to 500 iterations, direct then gmin stepping |
| ff | 6 to 7 ms | 4.6 | 12 iterations direct, 218 by gmin stepping |

The 143 sweep runs held about 53,000 time points at typical, so the time points are the cost and the restart of each run is not. The nutmeg `let` lines that took the lv stress of each band run cost a further 0.26 s a run (33 s a corner).

## Cause

A sweep in a few long runs with the codes stepped inside them was measured before it was chosen. A band hop from 32 to 31 needs 62 to 88 ns to settle within 100 ppm (see the note on band hops), and a change of the fine code moves the fine DAC's node, which is held through 100 kohm as well. A run from its own operating point settles in 3 cycles, under 2.6 ns at every band. Stepped codes would therefore need tens of times more time points than restarts.

The band hop itself, which the testbench must now show, costs 9,000 to 15,000 time points. Gmin stepping at every corner (see the note on starting the ring) adds about 200 iterations to every run at the fast corner.

## Fix

The runs still restart from their own operating point, and the time was found elsewhere.

| Change | Saving |
|---|---|
| settle for 3 cycles and measure for 3.5 cycles of the estimate, without the 1 ns and 1.5 ns floors (see the note on the measurement window) | about 10 % of the sweep at the fast corner, where most bands sat on the floors |
| save only the nets that are read | about 6 % a time point |
| lv stress from the saved node voltages in the bench script instead of nutmeg | 0.26 s a run |
| band hop time step from the band's measured frequency, final value from an exponential fitted to its tail, 115 ns after the hop | about 30 % of the hop against a 160 ns run with a measured final value |

The two supply sensitivity runs measure over 12 cycles, since the step they resolve is only tens of ppm.

| Corner | cpu_minutes | Sweep | Sensitivity and hop | Both ramps |
|---|---|---|---|---|
| tt | 5.36 | 4.1 min | 0.9 min | 0.4 min |
| ss | 6.09 | 5.0 min | 0.75 min | 0.35 min |
| ff | 6.62 | 4.9 min | 1.3 min | 0.4 min |

Each line is one run of `signoff sim signoff/sentry.toml dco --corner C` on the schematic. The typical and fast runs shared the machine with each other and the slow run ran alone. An earlier form with a 4-cycle window measured 8.3 CPU minutes at the fast corner while the machine was busier, so the margin under 8 minutes depends on the load.
