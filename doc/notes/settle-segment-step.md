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

## Fix

Not found yet. The row stands on the pending list with its figure. The next attempt is to log the
code and the decisions over the last 20 cycles and compare them with the whole transistor loop at
the same codes, which peaks at 9.41 ps.
