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

The loop deck at the slow corner (ref_buf, bbpd, cml2cmos and the bias cell, with the
behavioural ring and divider and the co-simulated logic) still finds no operating point, with
`.ic` on every node of the bias cell as well. It converges with a unit diode in place of the
bias cell, and at the typical and fast corners. This part is open, so the settling testbench
fails at the slow corner.
