# Operating point of the divider and loop runs at the slow corner

## Seen

The settling testbench measures the divider's delay at 3.1 GHz in a short run of the transistor
divider with the bias cell. At the slow corner the operating point failed ("Transient op
failed, timestep too small", trouble at the bias core's diode HBT), although the same deck
converged at the typical corner. Nodesets of 1.0 V on the four bias lines, gmin of 1e-10 S and
100 Mohm from every node to ground, which are enough for the divider testbench, did not help,
and neither did nodesets on every node of the bias cell. With a single diode-connected unit
device in place of the bias cell the same deck converged.

## Cause

The bias core has a zero-current state and each divider latch a metastable point, so the
Newton iterations of a deck that holds both can stall between states, as the divider
testbench already found. At the slow corner a nodeset, which only seeds the first iteration,
is too weak a hint.

## Fix

The testbench solves the bias cell alone at the corner first (under a second of CPU) and
starts the divider, phase and loop runs from that solution with `.ic` on the bias lines and the
bias cell's own nodes, besides gmin and the 100 Mohm shunts. The divider run now converges at
the slow corner, with 31 clock cycles in every divided period and a delay of 35.0 ps.

With the bias cell's NMOS start-up sensors and `selft=0` on every HBT, the loop deck now finds
its operating point at every corner in this same way: dynamic gmin stepping fails at the slow
corner and true gmin stepping completes, which the log notes. What the earlier bench reported as
no operating point at the slow corner was its phase run, which stopped 0.5 ns after the first
divided edge that it placed. It assumed that the reference reached the detector with the divided
edge, while the reference buffer delays it by 0.56 ns at typical and 0.80 ns at slow, so the run
ended before the reference edge arrived and found none. The phase run now lasts 2 ns after the
reference's first edge and measures that delay (`reference_lag_ps`).

The nodeset and 1 Gohm shunts of the whole loop deck were tried in the divider run at typical
and found no operating point there ("Transient op failed", xbias.xq1), so the settling bench
keeps its own start. (Runs of the settling bench at tt, ss and ff, schematic.)
