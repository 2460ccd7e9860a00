# Starting the ring in the testbench

## Observed

An unbalanced `.ic` on one ring pair made the operating point fail. With the stand-in bias the direct Newton solve and both gmin steppings failed and source stepping needed about 2,400 iterations (about 12 s). With the real bias cell source stepping failed too and the run aborted with "Timestep too small" at the first time point. Without the `.ic` the same circuit converged in about 900 iterations, and in under 30 with nodesets.

## Cause

The `.ic` holds the ring pair apart while the solver searches, and the bias cell's start-up loop and the fully switched HBT pairs leave it no consistent path from the initial guess. The balanced point alone is easy to find.

## Fix

The testbench first solves a plain operating point and copies every node outside the banks into `.nodeset` lines. Each run then starts from that point and is kicked by a 40 ps, 0.4 mA differential current pulse into the first ring pair. The ring reaches its steady period within about 1 ns. Only the testbench carries the kick.
