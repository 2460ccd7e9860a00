# Bias start-up stopped the transient

## Seen

The start-up transient of the bias cell stopped with "timestep too small" in one of the
HBTs of the core at the slow corner and at the fast process at 125 C. The same run
passed with reltol=1e-4, and with method=gear it failed as before.

## Cause

When a core came up, its kick node fell from near vdd to ground within about 10 ns,
pulled by the sensing HBT against a pull-up of about 1 uA. The node had almost no
capacitance, and the edge coupled into the enable and gate lines.

## Fix

A cap_cmim of about 100 fF is placed on each kick node, and a cap_cmim of about 340 fF
from vdd to each PMOS gate line. The edges are slower and the gate lines are filtered.
The transient now completes with the default tolerances at every corner.
