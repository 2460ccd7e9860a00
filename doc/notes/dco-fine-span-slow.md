# Fine span at the slow corner

## Observed

At the slow corner (ss, 2.375 V and 1.14 V, 125 C) the fine span fell below one coarse step at the lowest bands. Band 62 spanned 13.1 MHz at fine 0 to 255 against a step of 13.5 MHz to band 63, so the sweep gave a fine span of 0.92 steps and an overlap of -2.9 %. The typical corner held 1.25 steps at the same place.

## Cause

The fine varactors had their gates at 0.7 vddl (0.80 V at the slow corner). With the source and drain pulled to 0 V the channel sat only a few hundred mV above threshold, and the ring swing coupled onto the gate node took it part of each cycle towards weak inversion. The capacitance that a fine code switched therefore shrank at the slow corner, while the coarse cmim step did not.

## Fix

The bias divider was changed to 45k, 105k and 150k, which puts the varactor gates at 0.85 vddl (0.97 V slow, 1.07 V fast) and keeps the off drains at vddl/2. The off state still has its channel 0.15 vddl below the source and drain, and the gate stays under 1.32 V to every terminal. On bands 62 and 63 the fine span is now 1.34 steps at the slow corner, 1.69 at the fast corner and 1.51 at typical, and band 0 is at 1.70, 1.83 steps (slow, typical). These are spot runs of the testbench's deck on those bands only. A full typical sweep after the change gives a least fine span of 1.47 steps and a least overlap of 34 %. The full slow and fast sweeps were made before the change.
