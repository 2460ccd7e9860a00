# Settling run stopped by a collapsed time step

## Seen

Every settling run at the typical and fast corners since the bbpd's master latch was changed
to four units into 750 ohm stopped with "Timestep too small", at times between 22.6 and
442.7 ns.
Every stop fell 0.56 to 0.6 ns after a reference edge left its source, which is where the
divided edges reach the detector, and the two stops that were examined came within 20 ps after
a divided edge crossed at the detector's inputs. Every earlier divided edge of each run had
passed. The solver named the bias core's diode HBT (xbias.xq1) or the bbpd's clock follower on
divp (xpd.xqcp). The bias lines had moved by less than 13 mV before any stop.

The runs below used an 11.6 ps time step, gmin of 1e-10 S, 100 Mohm shunts and the bias cell
started from its own solution, except where a row says otherwise.

| Run | Stop |
|---|---|
| as above | 132.6 ns |
| 12.9 ps step, as in the testbench | 312.6 ns, and 312.4 ns at the fast corner |
| 12.9 ps step, without gmin, shunts or the bias cell's start | 82.6 ns |
| 6.45 ps step | 352.6 ns |
| unit diode from 100 uA in place of the bias cell | 352.6 ns |
| without gmin and shunts | 142.6 ns |
| reltol 1e-4 | 272.6 ns |
| trapezoidal damping (xmu 0.45) | 22.6 ns |
| Gear integration | 22.6 ns |
| adc_bridge thresholds at 0.4 and 0.6 of vddl | 152.6 ns |
| fixed codes in place of the co-simulated logic, phase error held near 78 ps | 442.7 ns |
| the earlier bbpd (master on one unit into 3 kohm) | 92.6 ns |

Only one run completed its 100 cycles: the earlier bbpd, the ref_buf before its last change,
a 6.45 ps step, and no gmin, shunts or start of the bias cell.

## Cause

Not isolated. The stop comes with a divided edge, but not only near a metastable comparison:
with fixed codes the divided edge was 78 ps behind the reference when the run stopped. It does
not depend on the bias cell, the logic, the integration method, the tolerances or the change
to the detector's master latch.

## Fix

None yet. The settling testbench fails at the typical and fast corners with the present blocks,
and prints the ring's and divider's fitted numbers before the loop run so that they are kept.

## Runs with self-heating off

Every HBT now has `selft=0`. The settling run at the typical corner (schematic, the testbench
as it stands, 12.9 ps step) still stopped with "Timestep too small" at 182.56 ns, naming the
bias cell's start-up HBT xbias.xqs1. A copy of the same deck with xqs1 and xqs2 replaced by
10 kohm resistors stopped at exactly the same time, naming the master's clock transistor
xpd.xmaster.xqk1, so neither self-heating nor the named device is the cause.

At that time the reference and the divided clock cross within a few picoseconds of each
other at the detector's inputs, and the run stops about 20 ps after both. In the last 250 ps
before the stop several nodes of ref_buf leave the rails: xref.y falls to -0.31 V through its
cap_cmim, xref.gn rises to 2.64 V and refn to 2.525 V at a 2.5 V rail, and the master's
output mn reaches 2.518 V. These junction excursions happen at every reference edge, but the
stop comes only where they meet the divided clock's edge.

The operating point at typical shows two HBTs deeply saturated in normal operation, the
start-up sensors xbias.xqs1 and xbias.xqs2 (base-collector forward by 0.72 V, collector at
about 10 mV). The latches' on-side data and hold devices and the pairs of cml2cmos and the
decision converter run with about 0.3 V forward across the base-collector junction.

At the slow corner a plain operating point of the loop deck (no `.ic`, gmin or shunts) still
fails after gmin and source stepping, naming the bias core's diode HBT xbias.xq1, with and
without the start-up HBTs. The bias cell alone converges there.

| Run (tt unless named, schematic) | Result |
|---|---|
| settle bench as it stands | ring fit 10 runs in about 6 CPU minutes, loop stopped at 182.56 ns after 56 s, 8.4 CPU minutes in all |
| same deck, start-up HBTs replaced by resistors | stopped at 182.56 ns |
| loop deck operating point, ss, plain | failed (xbias.xq1) |
| same with the start-up HBTs replaced | failed (xbias.xq1) |

The cause of the stop is still open. The next steps are to remove the start-up sensors'
saturation in the bias cell, to keep ref_buf's internal nodes within the rails, and to repeat
the stop at 182.56 ns in a deck of the detector side alone with fixed codes.
