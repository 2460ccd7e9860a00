# Collapsed time step in the whole loop

## Seen

With self-heating off everywhere, runs of the loop bench (tt, schematic, 60 reference cycles at
about 95,000 time points) still stopped now and then with "Timestep too small". Every stop came
at a divided edge at the detector: 8 to 46 ps after the reference edge, as the divided clock
switched the detector's master from tracking to holding. The solver named the master's clock
transistor (xpd.xmaster.xqk1) in four runs and the converter's input transistor (xpd.xconv.xq2)
in one. The step fell from its full 6.45 ps to 8e-24 s at one time point, so Newton failed there
at every step size. The stop at 171.8 ns was examined: the reference had switched 46 ps earlier,
the decision had not changed since the start (the loop was still slewing), no digital event of
the co-simulation fell near it, and no node was outside the rails.

| Solver options besides rshunt 1e9 and KLU | Result |
|---|---|
| none | stop at 461.8 ns |
| itl4 60 | stop at 461.8 ns |
| gmin 1e-10 | 60 cycles (detector before its offset fix, preset fine 130) |
| gmin 1e-10, present detector | stop at 171.8 ns |
| vntol 1e-5 | stop at 171.8 ns |
| gmin 1e-10, vntol 1e-5 | stop at 291.8 ns |
| gmin 1e-10, vntol 1e-4 | 60 cycles |
| gmin 1e-10, vntol 1e-5, trtol 1 | 60 cycles |
| gmin 1e-10, vntol 1e-5, Gear integration | 60 cycles, but the ring ran 4,800 ppm slow |
| Sparse in place of KLU | 60 cycles with the old detector; no operating point with the present one |

## Cause

Not found. The stops move with any change to the circuit or the solver, which points to a
numerical failure of Newton at the master's switching rather than to a circuit fault, but the
device or model term behind it is not identified.

## Fix

The loop deck keeps rshunt 1e9, gmin 1e-10, vntol 1e-5 and trtol 1, under which the present
circuit ran its 60 cycles. Gear integration is not used, since it damps the ring and moves its
frequency. The stall stays open on the pending list until its cause is known, because another
circuit change can bring it back.
