# Last acquisition gear too weak

## Seen

With five acquisition gears ending at a proportional step of 1 fine LSB and an integral step of
1/8 LSB, the behavioural loop at N = 31 settled from 60 ps late to 4.4 ps, but from 60 ps early
only to 14.6 ps after 60 cycles, after an overshoot to 17 ps. A scratch phase-domain model of the
same gear, not kept in the project, left up to 70 ps after 60 cycles for presets 2 to 3 LSB from
lock or initial errors of 80 to 100 ps.

## Cause

One LSB corrects about 1.6 ps a cycle at band 9. While the phase slews through 60 ps the
integral runs on for 20 to 30 cycles at 1/8 LSB a cycle and overshoots, and the weak proportional
step then needs most of the window to pull the phase back.

## Fix

The ladder stops one step earlier. There are four acquisition gears (proportional 16, 8, 4 and
2 LSB, integral 2, 1, 1/2 and 1/4 LSB a cycle), followed by tracking. From 60 ps late and early
the loop now settles to 6.0 and 7.5 ps in 60 cycles. Presets 2.5 LSB (about 400 ppm) either side
of lock settle to between 6.4 and 8.9 ps, while presets 4.5 LSB away leave 25 ps on one side. The
limit cycle in the last acquisition gear is about plus or minus 7 ps, and tracking follows after
128 cycles.
