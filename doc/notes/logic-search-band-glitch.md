# Band code fell back to the preset for one cycle after the search

## Seen

In the logic bench (N = 23, table ring) the band code went from the searched band 18 to 32 for
one reference cycle at the end of the search, then to 18 again as the loop started.

## Cause

The band multiplexer in pll_ctrl chose the search's band only while the search was busy. In the
cycle that the search reports done it is no longer busy, the state is still SEARCH, and the
multiplexer fell through to the preset band. The ring ran 10 ns at band 32, which moved the phase
by about 1 ns at the start of acquisition.

## Fix

The search's band is driven in the done cycle too, and its fine code (24) through the whole
SEARCH state.
