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

## Addendum: operating points, presets and ramps

### Observed

With the four-segment bank's proportional runs at every eighth band, the bench took 8.54, 9.13 and 9.17 CPU minutes at tt, ss and ff on a shared 8-core machine (`signoff sim`, revision d9e987e, schematic), against 6.8, 8.5 and 8.5 in the clean-clone CI run of revision 7eceba7.

| Deck | tt (s) | ss (s) | ff (s) |
|---|---|---|---|
| sweep, 157 runs | 329 | 384 | 341 |
| presets, 9 runs | 44 | 47 | 51 |
| preset check, 3 runs | 14 | 16 | 17 |
| supply steps, step check and band hop | 92 | 73 | 111 |
| supply ramps | 32 | 27 | 28 |

Single runs read with `rusage all` showed that a sweep run's operating point took 0.7 to 0.9 s at ss against 1.5 s for its transient. Its 300 to 415 iterations of gmin stepping explain only half of that. The rest is the nodesets: ngspice passes over the matrix for each of the 141 nodeset nodes at every iteration in which they apply. Without nodesets, eight operating points at ss took 3.1 to 4.6 s of CPU against 6.1 to 7.3 s with them, in the same number of iterations. Nodesets on the bias cell alone (31 nodes) gave the iterations of the full set at every corner. At tt and ff direct Newton converges from the full set in 12 to 27 iterations, and the frequencies agree with those after gmin stepping to 1e-8. At ss it fails even with the bias cell held. An `.ic` on the bias cell's nodes halves the gmin iterations at ss (about 165 against 360) with the same frequencies to ten digits.

The ramp runs held 5,045 points each, the 1,005 ns run at its 200 ps bound, so the truncation control never set the step. The ring is not kicked in these runs and follows the rails. The preset runs about each guess included the code 24 above it, which the fine code's bow never needs, since every preset of the three corners lay 4 to 14 codes below its guess. The step check ran its own 33-cycle runs at the n31 preset, where the preset check already ran the same codes at the same step.

### Fix

| Change | Figures |
|---|---|
| A probe from the operating point deck's nodesets decides the method. Where direct Newton converges (tt, ff), every run takes it from the full nodesets. Where it does not (ss), the runs take gmin stepping with the bias cell held by `.ic`, and the runs that move the supply take the same nodes as nodesets. | unchanged to 1e-5 |
| The code above the guess is measured only when the target lies past the guess | unchanged |
| The preset check runs move into the steps deck, and the step check repeats the n31 check run at half its step over the same 12 cycles instead of two 30-cycle runs | ring_step_ppm 0.6 to 0.8 % higher |
| The ramp runs are bounded at 1 ns instead of 200 ps | lv stress of the ramps unchanged to 3e-5 V |

The band table, the proportional steps, the presets and their residuals, the band hop and the supply figures are the same as before. ring_step_ppm read 1,105, 978 and 1,255 ppm against 1,099, 970 and 1,247. The segment table generated from the new runs' folders equals the one from the earlier runs.

| Corner | cpu_minutes before | after |
|---|---|---|
| tt | 8.54 | 6.08 |
| ss | 9.13 | 7.20 |
| ff | 9.17 | 8.38 |

Each figure is one run of `signoff sim signoff/sentry.toml dco --corner C` on the schematic, before at revision d9e987e and after at revision 9807831, one corner at a time on a machine whose load average lay between 2 and 7. At ff the sweep took 331 s, the presets 39 s, the steps deck 123 s and the ramps 8 s. The band hop, about 14,600 time points at ff, and the sweep's own time points are what remain, and ff is still above the 7.3 minutes that leave 10 % in hand under the budget of 8.
