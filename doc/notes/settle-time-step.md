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
