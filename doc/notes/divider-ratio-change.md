# Divider check after a ratio change

## Seen

At the slow corner the sweep reported ratios 18 and 30 wrong, although every divided period in
the waveform was a whole number of input cycles and each of the two ratios showed three clean
periods. In both cases the ratio bits had changed less than one input cycle before a divided
edge, and the period that started at that edge still had the old ratio.

## Cause

The first cell decides whether to swallow in the two or three input cycles after the divided
edge, while its modin is high. A bit that is cleared lifts the cell's rst line through the
converter's 60 kohm pull-up, which takes about a nanosecond, so a change that lands just before
an edge is too late for the period that follows. The testbench had taken the first edge after a
change as the start of clean periods.

## Fix

The check now starts at the first divided edge at least four input cycles after a change, and
each ratio's run is four cycles longer. In operation the bits change only with a register write
followed by a calibration, so the converter needs no more speed.
