# Gear change loaded a biased mean code

## Seen

With gears of 64 reference cycles, the behavioural loop started in the last acquisition gear with
60 ps of phase error settled to about 6 ps. At the change to tracking the integral was loaded with
about 160.05, against a lock code near 160.5, and the phase then drifted by 0.8 ps a cycle to 56 ps
within 90 cycles (behavioural loop bench, model, 160 cycles).

## Cause

The mean is taken over the last 64 cycles of a gear. A gear of exactly 64 cycles averages its own
start, where the codes were still moving to remove the initial error. The tracking gear's integral
step (2/1024 of a fine LSB a cycle) needs about 230 cycles to work off the 0.45 LSB, while the
proportional capacitor (about 22 ppm at band 9) cannot hold against the 70 ppm that is left.

## Fix

Each gear now lasts 128 cycles (`GEAR_CYCLES`), and only its second half is averaged. The same
run over 200 cycles changes to tracking at cycle 131 and holds the phase within 1 ps over the last
20 cycles, both from 60 ps late (0.94 ps) and from 60 ps early (0.93 ps, after a 6 ps step at the
handover). Acquisition through the four gears now takes 5.1 us.
