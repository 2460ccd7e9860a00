# Measurement window at the low bands

## Observed

At band 63 a 3.5 ns run measured from 1.2 ns gave 1.1767 GHz while an 8 ns run of the same codes gave 1.1748 GHz, 0.16 % apart. The first period after the settling time was 848 ps and every later one 851.7 ps.

## Cause

At 1.2 GHz, 1.2 ns is barely more than one cycle, so the first measured period still carried the start-up, and with only two periods in the window it moved the mean.

## Fix

The settling time and the window are set in cycles of the expected frequency as well as in ns. A run settles for 1 ns or 3 cycles and measures for 1.5 ns or 4 cycles, whichever is longer.
