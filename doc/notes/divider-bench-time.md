# Divider testbench run time

## Seen

A first run at one ratio, 96 input cycles at 3.4 GHz with the real bias cell, took 50 s of
CPU. The first testbench took 10 to 11 CPU minutes a corner. After self-heating was switched off
in the cells it took 3.8 minutes at tt, 4.1 at ss and 4.8 at ff, counted as the user time of
`signoff sim signoff/sentry.toml divider --corner C` (schematic), against a budget of 4.

## Cause

Device evaluation takes three quarters of the time, and the PSP model of the hv MOS devices
takes most of that. About 70 of them sit in the bias cell, the tails and the detector load,
against about 160 HBTs. Every step is set by the 50 steps a cycle, so the runs are as long as
their input cycles: 1,244 at 3.4 GHz for the sweep and, before this change, 155 at 3.1 GHz for
the delay. In a hand run of the delay deck at tt (4,811 steps, 17,734 Newton iterations), the
transient took 15.4 s, of which 11.5 s went to loading the devices and 3.0 s to factoring and
solving the matrix with the default sparse solver. The start-up added two divided periods to
every run, and at tt the upper half of the sweep also paid for two failed starts.

## Fix

- The operating point is found once in every run with every latch given its state (see the note
  on the divider's operating point), so each check opens at the first divided edge and no start
  is repeated. The delay run is 94 input cycles long.
- The testbench deck sets `.option klu`. In the same hand run KLU cut the transient to 13.0 s
  (10.0 s of loading, 2.2 s of factoring and solving), and the whole run from 18.7 s to 15.0 s
  of CPU.
- The ratios still run in Gray-code order, each with two checked periods after the first whole
  period past its change, in two runs that go at the same time.

The testbench prints `cpu_minutes`, the user and system time of its ngspice runs.

| Corner | CPU minutes (printed) | User time of `signoff sim` (min) |
|---|---|---|
| tt | 2.89 | 2.90 |
| ss | 2.88 | 2.89 |
| ff | 3.50 | 3.51 |

Every step of the two sweep runs and the delay run is at the 50-steps-a-cycle limit, so further
savings need fewer input cycles or cheaper devices. Changing the ratio bits inside the second
checked period would save about a third of the sweep, but it would check a period whose bits
moved during it, so it was not done.

## Highest input frequency

`benches/divider.py --fmax` bisects between 4 and 10 GHz for N = 16 and N = 31, five runs a
ratio, each checking the first divided edge and two whole periods. It was run by hand with the
bench's own functions at ss and ff (schematic). Every trial passed for both ratios, so both
searches returned their last trial, 9.44 GHz, and the divider's limit lies above it. The 10 GHz
bound itself is never simulated. The ten runs took 1.50 CPU minutes at ss and 2.50 at ff, which
would bring the testbench to about 4.4 and 6.0 minutes, so the search stays out of the sign-off
command.
