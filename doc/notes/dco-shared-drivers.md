# Shared code drivers of the oscillator banks

## Seen

Each of the six bank copies carried its own code drivers: two inverters for every coarse bit, an
inverter for every fine bit and two NAND gates for the proportional units, 48 of its 64 sg13_lv
devices. Those 288 static devices cost more than half of every Newton iteration of the whole
loop, which ran at about 42 ms a time point (10 ms an iteration, 4.2 iterations a point).

## Fix

One set of drivers (the `dco_drivers` block) now serves all six banks, and each bank keeps only its
switches, varactors and bias. Each line reaches the same bit on the six ring nodes, whose ring
currents sum to nearly zero, so the fine and proportional drivers are twice one bank's old size
and the coarse gate drivers grow with the switch they hold. Each line carries an estimated 30 fF
of wire past the six banks.

| Figure (schematic) | Before | After |
|---|---|---|
| loop bench at tt, CPU a time point | 15 ms (60 cycles, 95,222 points in 24.2 min) | 8.6 ms (4 cycles, 7,555 points in 65 s) |
| dco bench, CPU a run at ff / ss | 34 / over 40 min | 7.0 / 8.9 min |
| band 0 fine 0 at ff / ss (GHz) | 5.410 / 3.406 | 5.059 / 3.229 |
| band 63 fine 255 at ff / ss (GHz) | 1.461 / 0.918 | 1.460 / 0.917 |

Both loop figures come from `signoff sim` runs of the loop bench with self-heating off, the
second with its cycle count cut to four for the measurement. The earlier estimate of about
42 ms a point came from hand runs with self-heating on. The dco figures before are the first
landing's CI run, and after are `signoff sim` runs of the dco bench as it then stood.

The old per-bank gate driver of a coarse switch was a 0.3 um device, weak enough that an off
switch's gate followed its drain at ring frequency. The shared line is held firmly, so the
switch's gate capacitance now adds to the off state, and the top of the range fell by about
6.5 % at ff and 5 % at ss while the bottom stayed. The range rows still hold at every corner
(dco bench at tt, ss and ff), and the loop's preset moved from band 10 fine 65 to band 8 fine 130.

With the shared drivers the loop deck's operating point failed again until a 1 Gohm shunt was
put on every node (see the note on the loop's operating point).
