# Oscillator testbench CPU time

## Observed

The first oscillator testbench ran 10 ns for each of the 128 band runs, as planned, and one run at band 0 took about 74 s of CPU. At that rate the sweep alone would take well over an hour a corner against about 5 minutes in the plan.

## Cause

The six banks hold 384 sg13_lv devices (64 each, of which 48 are static drivers and gates) and every one is a PSP instance that costs about 9 us an evaluation. With the bias cell, taps and loads one Newton iteration costs 6 to 7 ms, and the transient needs about 3.8 iterations a step at 50 steps a cycle. The `.ic` start also cost up to 2,400 iterations for each operating point.

## Fix

The runs were shortened. Each run settles for 1 ns or 3 cycles and measures for 1.5 ns or 4 cycles, whichever is longer, and the proportional runs reuse the time grid of the fine 0 run instead of a reference run of their own. The operating point is solved once and passed to every run as nodesets, which brings it to under 30 iterations. The testbench now takes about 30 CPU minutes at the typical corner (1784 s) and 34 at the fast corner (2019 s), still about six times the plan. The slow corner ran past the configuration's 40-minute limit while running its second supply ramp, although the band sweep and the supply sensitivity runs had finished. Further savings need fewer device instances in the banks, for example driving the coarse switches directly from the logic's cells, which would remove 144 of the 384 lv devices.
