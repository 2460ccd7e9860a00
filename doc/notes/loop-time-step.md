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

Each row below is one run of the loop bench at tt on the schematic.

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

The settling run met the same stops and went through with a breakpoint every 5 ps about each
divided edge (see the note on its time step). The loop deck now does the same: breakpoints every
5 ps from 60 ps before to 140 ps after each reference edge at the detector, where the divided
edge falls once the loop runs, and from 540 to 800 ps after it, about the divided clock's
falling edge. It keeps rshunt 1e9 and gmin 1e-10 and drops the other options. Three runs went
through their 60 cycles, with the preset at fine 129 (10.9 ps, 5.0 ppm), 128 (10.9 ps, 13.0 ppm)
and 130 (10.7 ps, 34.4 ppm), at 16.8 to 16.9 CPU minutes against 13.9 without breakpoints (loop
bench at tt, schematic). Gear integration is not used, since it damps the ring and moves its
frequency. The cause stays open on the pending list.
