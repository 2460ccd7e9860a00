# Band search counted edges of the previous band

## Seen

The band search testbench (`tests/cases/rtl_band_search_tb.sv`, Icarus) was run with
`SETTLE_CYCLES` set to 1, so each count started one reference cycle after its band change. On a
ring that steps 3 % a band and runs at the reference at band 37.5, it read 153 divided edges at
band 32, the first step after band 0, against 150.6 expected, and 133 at band 36 against 133.8.
The first error is more than the 0.78 % that a 128-cycle count resolves.

## Cause

The divided-edge count crosses into the reference domain through a Gray counter and a two-flop
synchroniser, so the first two or three reference cycles after a band change still carry edges
of the band tested before. The ring's own settling after a band change adds to this on silicon.

## Fix

Each step waits 4 reference cycles (`SETTLE_CYCLES`) after the band changes before it counts.
All six counts of the same case then lie within 0.6 of the expected value. The search takes
1,048 reference cycles (10.48 us) instead of 1,024, which adds 0.28 us to the cold start budget.
