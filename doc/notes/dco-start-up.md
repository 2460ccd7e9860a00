# Starting the ring in the testbench

## Observed

An unbalanced `.ic` on one ring pair made the operating point fail. With the stand-in bias the direct Newton solve and both gmin steppings failed and source stepping needed about 2,400 iterations (about 12 s). With the real bias cell source stepping failed too and the run aborted with "Timestep too small" at the first time point.

Without the `.ic`, the operating point took two different paths. At the typical and fast corners the direct Newton solve converged from the nodesets in 12 to 13 iterations. At the slow corner it failed after its 100 iterations in every run, and ngspice fell back to dynamic gmin stepping (400 to 500 iterations in all, about 0.5 s a run). The operating point deck without nodesets needed gmin stepping at every corner.

## Cause

The `.ic` holds the ring pair apart while the solver searches, and the bias cell's start-up loop and the fully switched HBT pairs leave it no consistent path from the initial guess. The balanced point alone is easy to find.

The bias cell alone fails the direct solve at the slow corner, from zero, from its own solution given as nodesets and from the same given as `.ic`, and also at 60 C and 100 C with the slow models. With gmin and source stepping switched off, the whole testbench at the slow corner ends with every node of the bias cell at NaN. Raising itl1 to 1,000, KLU, rshunt, abstol, vntol and gmin did not help. With an ideal bias voltage in place of the bias cell, the direct solve still failed at the slow corner while the testbench's next-stage followers (then npn13G2 without `selft=0`) were present, and converged in 30 iterations without them. The banks and their drivers alone converge in 4 and 18 iterations.

## Fix

The operating point deck solves the testbench once from zero by dynamic gmin stepping (`.options noopiter`), with every rail at its full value, and its node voltages outside the banks and drivers become nodesets for the runs. At first every run took gmin stepping too, about 100 iterations at typical, 220 at fast and 300 at slow. The runs now take direct Newton from the nodesets where it converges and hold the bias cell by `.ic` where it does not (see the note on the oscillator testbench's CPU time). Spice3 gmin stepping (3 steps) was cheaper at typical and fast but failed at the slow corner, and source stepping failed at typical and slow, so neither was used.

The next-stage followers now have `selft=0 dtemp=2.5`, as in the first 2/3 cell. Each run is kicked by a 40 ps, 0.4 mA differential current pulse into the first ring pair. A kick three times larger did not shorten the start-up in cycles. Only the testbench carries the kick.

The bias cell's direct solve is a matter for the bias cell, which this testbench does not change.
