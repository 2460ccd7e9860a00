# Measurement window at the low bands

## Observed

At band 63 a 3.5 ns run measured from 1.2 ns gave 1.1767 GHz while an 8 ns run of the same codes gave 1.1748 GHz, 0.16 % apart. The first period after the settling time was 848 ps and every later one 851.7 ps.

## Cause

At 1.2 GHz, 1.2 ns is barely more than one cycle, so the first measured period still carried the start-up, and with only two periods in the window it moved the mean.

## Fix

The settling time and the window are set in cycles of the expected frequency as well as in ns. A run settles for 1 ns or 3 cycles and measures for 1.5 ns or 4 cycles, whichever is longer.

## Later change

The floors in ns were dropped to bring the testbench under 8 CPU minutes, and a run now settles for 3 cycles and measures for 3.5 cycles of the expected frequency. A 6 ns run at band 0 on the fast corner (5.07 GHz) showed why the cycles matter and the ns do not. The period was 5,200 ppm off its final value after 2 cycles, 690 ppm after 3 (0.63 ns) and 540 ppm after 1 ns, and then drifted down by about 25 ppm a cycle for another 4 ns. Band figures therefore carry a start-up error of a few hundred ppm in either form, and the fast corner's fmax moved from 5.0651 to 5.0657 GHz. The proportional runs share the time grid and the start of the fine 0 run. On the fast corner's runs, the proportional step from the first 3 or 4 periods of the window agreed with the whole 1.5 ns window to within 1 % at every band.
