# Divider operating point with the bias cell

## Seen

The first runs of the divider testbench stopped before the transient ("Transient op failed,
timestep too small", with a NaN at the thermal node of the bias core's diode HBT). Which of the
three decks failed changed from run to run of the same netlist, with the start code of the ratio
bits, with the form of the clock source (stepped or a sum of sines at the same DC levels) and
with the corner. Gmin and source stepping did not help. A hint on the bias lines, a larger gmin
and a shunt from every node to ground each moved the failure to another deck.

## Cause

The operating point is fragile rather than wrong. The bias core has a zero-current state that
its start-up circuit leaves only in a transient, and every latch in the divider has a
metastable point between its two stable states. Newton iterations from an all-zero guess can
stall between them, and small changes in matrix order decide whether they do. With the bias
cell replaced by a single diode-connected unit device the failures remained, so the divider
latches take part.

## Fix

The testbench tries a list of starts and moves to the next one only when ngspice reports a
failed operating point or initial time step: the plain deck, the divider's own rail ramped from
0 to vdd in the first 0.5 ns (so that the operating point is found with the divider unpowered),
a `.nodeset` of 1.0 V on the four bias lines with gmin raised to 1e-10 S, the same with a
100 Mohm shunt from every node to ground, and the clock started at the bottom of its cycle.
None of these touches a cell. The checks skip the first two divided periods, in which the
latches come up in an arbitrary state and the chain corrects it. A top-level deck that holds
the bias cell and the divider together (the loop testbench) can meet the same problem.
