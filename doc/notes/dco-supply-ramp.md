# Off drains under a fast supply ramp

## Observed

A first ramp check brought vdd up in 5 ns with vddl still at 0 V, then vddl in the next 5 ns. The largest voltage across an lv device of the bank reached 1.55 V, and a drain junction was forward-biased by 0.45 V.

## Cause

The ring nodes rise with vdd, and the cmim of an off switch carries that step onto its drain. The drain returns to its bias only through the 100k bias resistor, with a time constant of 1 ns for bit 0 and about 29 ns for bit 5, so a ramp much faster than that couples almost the whole 2.4 V step onto the drain. The steady displacement is R C dV/dt, and it stays below the 0.57 V that the 1.32 V limit leaves above vddl/2 and the ring swing only while vdd rises more slowly than about 20 V/us (2.5 V in about 125 ns).

## Fix

No circuit change was made, since an on-chip 2.5 V rail does not rise in nanoseconds. The testbench ramps each rail in 500 ns, one after the other in both orders, and the peak stays at vddl (1.2 V at typical) with junctions forward-biased by at most 0.14 V during the ramp. A supply that can rise faster than 2.5 V in 125 ns would need a clamp on the off drains.
