# Divider testbench run time

## Seen

A first run at one ratio, 96 input cycles at 3.4 GHz with the real bias cell, took 50 s of
CPU. Checking three periods of every ratio in one run would have taken about 13 minutes a
corner, against a budget of about three.

## Cause

Device evaluation takes three quarters of the time, and the PSP model of the hv MOS devices
takes most of that. About 70 of them sit in the bias cell, the tails and the detector load,
against about 160 HBTs. With every tail replaced by an ideal source the load time of a short
run fell from 10 s to 4 s. The trapezoidal clock added a further 25 % of time steps, because
ngspice cuts the step after each of its four breakpoints a cycle.

## Fix

The tap is now fed as the sum of its first three odd harmonics, which sets no breakpoints and
gives 29 ps from 20 to 80 % at 3.4 GHz. The ratios are run in Gray-code order so that the period
that holds a bit change is either the old or the new ratio. Two periods of each ratio are
checked after that one, and the sweep is split into two runs that go at the same time. The
testbench still takes about 5.5 minutes of wall time and 10 to 11 minutes of CPU a corner. The
fmax search is left out of the signoff command and is run with `--fmax`.
