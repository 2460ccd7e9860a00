# Ring frequency against the time step

## Seen

The oscillator bench's step check (ring_step_ppm) reads the ring 936 ppm faster at half the step
rule's step than at the step rule's 6.45 ps, at the N = 31 codes (band 8, fine 151) at tt (`dco`
bench, schematic, with the real tap loads of the note on them). Hand runs of the oscillator testbench at band 8, fine 148 and
tt, each 30 cycles after 3, gave the figures below (schematic, real tap loads, trap unless noted).

| Step control | 6.45 ps (GHz) | 3.225 ps (GHz) | Moved (ppm) | Time points at 6.45 ps | CPU of the 6.45 ps run (s) |
|---|---|---|---|---|---|
| trtol 7 (default) | 3.0910284 | 3.0941550 | 1,011 | 2,037 | 28.1 |
| trtol 3 | 3.0933157 | 3.0943812 | 344 | 3,125 | 28.5 |
| trtol 2 | 3.0938203 | 3.0945518 | 236 | 3,824 | 34.8 |
| trtol 1 | 3.0944896 | 3.0947038 | 69 | 5,204 | 43.2 |
| Gear, order 2 | 3.0887009 | 3.0914851 | 901 | 3,308 | 38.0 |

With the default trtol the ring read 3.0951421 GHz at 1.6125 ps and 3.0953862 GHz at 0.806 ps,
so trtol 1 at 6.45 ps still reads 290 ppm below the finest run. Each CPU figure holds about 6 s of
parsing and operating point. A reltol of 1e-4, alone or with trtol 1, made the operating point
fail, since the option also binds source stepping.

## Cause

Trap integration warps the ring's frequency with the step, and with chgtol at 1e-17 the
truncation control shortens the step only around the sharpest edges unless trtol is small.

## Fix

None in the benches. Trtol 1 holds the move under 100 ppm, but it costs about 1.7 times the
transient CPU of every ring run, and the oscillator bench is already over its budget. The whole
loop's 25 ns phase run at tt (N = 31) gave the same picture: 605 ppm above 3.1 GHz at 6.45 ps,
1,798 at 3.23 ps, 2,100 at 1.61 ps and 2,176 at 0.8 ps with the default chgtol, and 1,891 with
chgtol 1e-17 and xtrtol 1, which made the grid truncation-bound (17,600 points in 25 ns against
4,650) at 2.9 times the CPU (hand runs of the loop bench's phase deck, schematic). Every bench
runs with the same step rule, so block runs and the loop share this error, and the loop locks the
ring to the reference whatever it is.
