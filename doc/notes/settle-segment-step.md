# Settling run at typical after the segment table

## Failure

With the four binary segments and their table, the settling run at tt peaks at 16.29 ps over its
last 20 cycles against the specification's 15 ps (settle bench, clean-clone CI runs of revisions
d3b9ed8 and 7eceba7, schematic with the behavioural ring and divider). The same runs gave 8.58 ps
at ss and 13.46 ps at ff. Before the change the run at tt met the row at 9.66 ps (the earlier
clean-clone run named in the README).

## What is known

The table gives code 6 at band 8 for N = 31. The bench's ring fit measured a unit of 31.3 ppm
there, so a decision steps the ring by about 188 ppm, against 198 ppm from the former three units.
The step is therefore not larger than before. The behavioural ring in the settling deck takes the
step as linear in the units, from the unit at code 8, while the unit at code 6 is about 2 %
larger, which is too small to explain 6.6 ps.

## Cause

The settling run stays in the last acquisition gear for its 100 cycles, as the whole loop does for
its 42. In that gear a decision moves the fine code by two codes as well as switching the segments,
and at band 8 a fine code is worth 212 ppm at tt (fine_lsb_ppm), against about 120 ppm at the
bands that ss and ff search. A decision therefore moves the ring by about 610 ppm at tt, 6.1 ps of
phase a cycle. With the loop's latency of two cycles the phase settles into a limit cycle of about
six cycles and 16 ps from peak to peak about a mean of +4 ps (detector_offset_ps 2.8 ps), and its
peaks reach 15 to 16 ps in two of the last 20 cycles (cycles 78 and 86). The segments' 188 ppm is a
third of the step, so the former 198 ppm was not what kept the row; the row's margin is small at tt
either way, and the peak depends on where the limit cycle stands when the window opens.

## Attempts

1. The run's phase record was read with the logic's gains in each gear and the bench's fine step,
   which gave the cause above (settle bench, tt, schematic, clean-clone CI run of revision 7eceba7).
2. The acquisition gears' fine-code step was halved (KP_FIRST 16 to 8, one code in the last
   gear). The settling run at tt then met the row at 12.21 ps with a spread of 7.5 ps, but its
   phase undershot to -23 ps and took about 40 cycles to settle, which the whole loop's 42 cycles,
   judged from cycle 22, would not survive; the logic bench's cold start at N = 16 on the fast ring
   then locked at cycle 2,595, after the bench's 2,500, and the model bench's worst cold start at tt
   rose from 21.0 to 23.2 us (settle, logic and model
   benches, tt, schematic, revision 6da0482 with KP_FIRST 8 in rtl/loop_filter.sv, a change not kept).

## Fix

Not found. The row stands on the pending list with its figure. A fix must shrink the last
acquisition gear's limit cycle at the slow bands without slowing its pull-in, for example a
fine-code step in that gear scaled by the band's fine step.
