# Divider testbench run time

## Seen

A first run at one ratio, 96 input cycles at 3.4 GHz with the real bias cell, took 50 s of
CPU. The first testbench took 10 to 11 CPU minutes a corner. After self-heating was switched off
in the cells it took 3.8 minutes at tt, 4.1 at ss and 4.8 at ff, counted as the user time of
`signoff sim signoff/sentry.toml divider --corner C` (schematic), against a budget of 4.

## Cause

Device evaluation takes three quarters of the time. Every step is set by the 50 steps a cycle,
so a run costs in proportion to its input cycles: 1,244 at 3.4 GHz for the sweep and 155 at
3.1 GHz for the delay. In a hand run of the delay deck at tt (4,811 steps, 17,734 Newton
iterations), the transient took 15.4 s, of which 11.5 s went to loading the devices and 3.0 s to
factoring and solving the matrix with the default sparse solver. Looser tolerances (abstol
1e-10, vntol 1e-5) saved under 2 % of the iterations, and device bypass stopped the first time
step. The old start-up also added two divided periods to every run, each sweep window waited for
the worst case of its opening edge, and at tt the upper half of the sweep paid for two failed
starts.

## Fix

- The operating point is found once in every run with every latch given its state (see the note
  on the divider's operating point). The first divided edge then follows the 14th input edge at
  every corner and code, and every period from it is whole.
- The bench plans each run from that edge. The ratio bits change 6 input cycles after the last
  checked divided edge of a ratio, when every cell has decided that period, so the period that
  holds the change keeps the old ratio and the new ratio's first whole period opens its check.
  Each ratio costs exactly three periods. A run whose first divided edge comes elsewhere stops
  with an error. The sweep is 1,114 input cycles and the delay run 82.
- The testbench deck sets `.option klu`. In the hand run above KLU cut the transient to 13.0 s
  (10.0 s of loading, 2.2 s of factoring and solving).

The testbench prints `cpu_minutes`, the user and system time of its ngspice runs. These vary by
up to a quarter with the load that other jobs put on the machine, so each corner was run twice
with each version (`divider`, schematic).

| Corner | Before | Start and KLU, two runs | Planned edges, two runs |
|---|---|---|---|
| tt | 3.8 | 2.89, 3.29 | 3.03, 3.06 |
| ss | 4.1 | 2.88, 2.90 | 3.32, 2.85 |
| ff | 4.8 | 3.50, 4.26 | 3.76, 4.39 |

The planned edges cut the steps from 65,420 to 60,420 at each corner, although the ff runs read
higher. Other jobs shared the machine during every run, with load averages between 2 and 8 on its
8 cores, and the ff run of 4.39 minutes ran at a load average of 6 to 7. The ff corner costs most
because it needs 4.4 Newton iterations a step against 3.7 at tt, in the divider itself: the
delay deck at ff without the bias cell (its lines held at their operating-point voltage) took
18,124 iterations against 18,152 with it. Tolerances do not move the count (abstol 1e-9 or
vntol 1e-4 changed it by under 3 % at ff).

Every step is at the 50-steps-a-cycle limit, so further savings need fewer input cycles or
cheaper devices. Each ratio already costs three periods, the one that holds its change and the
two checked ones. Letting the change fall inside the second checked period would save a third of
the sweep, but it would check a period whose bits moved during it, so it was not done. The bias
cell takes 10 to 20 % of the device loading (delay deck at tt and ff, with and without it).

## Highest input frequency

`benches/divider.py --fmax` bisects between 4 and 10 GHz for N = 16 and N = 31, five runs a
ratio, each checking the first divided edge and two whole periods. It was run by hand with the
bench's own functions at ss and ff before the planned edges, and at ff again with them
(schematic). Every trial passed for both ratios, so both searches returned their last trial,
9.44 GHz, and the divider's limit lies above it. The 10 GHz bound itself is never simulated. The
ten runs took 1.50 CPU minutes at ss, and 2.50 and 2.65 at ff, which would bring the testbench
to about 4.5 and 6 minutes, so the search stays out of the sign-off command.

## With the loop's loads

The testbench now carries the real bbpd and cml2cmos on divp and divn (see the note on the
detector's clock). Every step now also solves the detector's latches, its decision converter and
the divided-clock converter, and the bench is over its budget at every corner (divider,
schematic, on a machine shared with other jobs at a load average of 6 to 8):

| Corner | Ratios correct | Delay (ps) | CPU minutes (budget 4) |
|---|---|---|---|
| tt | 16 | 26.94 | 4.85, 5.73 |
| ss | 16 | 36.61 | 4.45 |
| ff | 16 | 20.25 | 6.79 |

The two tt figures are two runs of the same deck, apart from the hold on the detector's slave.

## One period a ratio

With the loop's loads the bench read 5.67 and 6.23 CPU minutes at tt, 4.78 at ss and 7.20 at ff
(`signoff sim`, revision d9e987e, schematic, at load averages of 3 to 7 on the 8 cores). Every
step still sits at the 50-steps-a-cycle limit or below it, so the cost follows the input cycles,
about 0.39 s of CPU a cycle at ff with about 3.5 s for each run's operating point (hand runs of
the bench's ff decks). The runs held 1,124 cycles at 3.4 GHz and 82 at 3.1 GHz.

The swallow latch of each cell takes its bit only while it is set. At ss with every bit set, the
latches of cells 1 to 3 are set from 1.6 input cycles before the divided edge to 5.5 cycles after
it, and the latch of cell 4 from 5.3 cycles before to 9.7 after (hand run of the bench's sweep deck
at ss, N = 31, schematic). A period is therefore decided by its own bits whenever they hold from
the previous change to 6 cycles after the period opens. This is what the former plan already
needed of the period that held a change, and in every run at tt, ss and ff that period kept the
old ratio.

Each ratio is now judged on the one divided period that follows its change, and the next ratio's
bits change 6 cycles after that period opens, so the change falls inside the judged period but
after cells 1 to 3 have taken their bits. The change that set the ratio comes at least
10 cycles before the period opens. The period must open in place, at most 3 cycles late and not
within 4 cycles of its change, and hold exactly N input cycles, and a missing edge fails. In the
Gray order two successive changes flip different bits, so a period that took a bit from the ratio
before or after its own would be off by a power of two and fail. The bit of cell 4 never changes
within a run, because its latch holds past the next change. The first divided edge must still
follow input edge 14. The sweep now holds 408 input cycles, and the delay run checks the first
divided edge and one period of N = 31 at 3.1 GHz, 47 cycles in all.

The delay is now taken at the edge that closes the one period, and the current over that period.
Both drift slowly from the power-up state, as a run of five periods at ff showed (hand run of the
delay deck, schematic).

| Period after the first divided edge | 1 | 2 | 3 | 4 | 5 |
|---|---|---|---|---|---|
| delay at its closing edge (ps) | 20.27 | 20.23 | 20.22 | 20.25 | 20.25 |
| divider current (mA) | 6.435 | 6.453 | 6.466 | 6.474 | 6.480 |

| Corner | Before (CPU minutes) | After (CPU minutes) | Delay before, after (ps) | Current before, after (mA) |
|---|---|---|---|---|
| tt | 5.67, 6.23 | 2.12 | 26.94, 26.95 | 5.879, 5.873 |
| ss | 4.78 | 1.76 | 36.61, 36.59 | 5.444, 5.441 |
| ff | 7.20 | 2.73, 3.27 | 20.25, 20.27 | 6.444, 6.435 |

The figures after the change come from `signoff sim`, revision c1f3497, schematic, with all 16
ratios correct and every divided edge in place at every corner, at load averages of 1 to 4. The
ff figure of 3.27 minutes is an earlier run of the same code at load averages of 4 to 6. At ff the three
runs took 66.0, 91.7 and 22.2 s of CPU (low half, high half, delay). Two faults were run at tt
on copies of the same revision (`signoff sim`, schematic). With the planted fault that leaves the
first cell's reset device open, the bench found 8 ratios correct, every even ratio counting N + 1. With p0 and p1 swapped at the divider's inputs it found 8 correct, and
the 8 ratios whose two low bits differ wrong.

Other savings are small. One sweep run of all 16 ratios would save a start-up of 14 cycles and an
operating point, about 9 s at ff, but take 1.7 times as long and change p3 within the run. The
delay run cannot join a sweep run, since it runs at 3.1 GHz. The start-up takes 14 cycles a run,
42 of 455, and comes from the power-up state that the model bench shares. Each run saves five
vectors, which costs under a second. The maximum step is the shared rule's, 5.88 ps at 3.4 GHz
and 6.45 ps at 3.1 GHz. About one time point in six is rejected, and the short steps sit at the
input edges, where truncation control binds as intended.
