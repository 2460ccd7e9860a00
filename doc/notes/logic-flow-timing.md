# Setup misses in the first run of the logic through the flow

## Seen

The first runs of `flow/config.mk` through the kit's stock OpenROAD flow missed setup at the slow
corner (1.08 V, 125 C, 5 % late derate) on two paths, read with OpenSTA on the clock tree's
database with placement parasitics:

| Path | Clock | Time allowed (ns) | Arrival (ns) | Slack (ns) |
|---|---|---|---|---|
| `late` to `fine` in the loop filter | reference, falling to rising edge | 5 | 5.6 | -0.95 |
| reference edges to `alarm_freq` and `running` in the monitor | divided clock at 317 MHz | 3.15 | 4.0 to 4.6 | -0.4 to -1.3 |

The flow's timing repair could not mend either. In trying, it inserted chains of up to 27
single buffers in series on the monitor's adder, and the incremental global route after it
stopped with congestion (GRT-0116) although the layers were 2 to 30 % used.

## Cause

The logic samples the decision on the falling edge of the reference, half a period after the
detector made it, so everything from `late` to the rising-edge registers has 5 ns. The filter's
next state ran `late` through the integral's saturating step, the band hop's step, the
sigma-delta's sum, the proportional step and the clamp in series.

The monitor added each divided cycle's reference edges into its 11-bit count through a
saturating subtract, compare and add, then compared the sum with 521 for the alarm, in one cycle
of the divided clock at the ring's top at the fast corner (5.07 GHz / 16).

## Fix

The loop filter computes its next integral, residue and fine code for both values of `late` and
of `equal_run` (which follows `late` through the lock detector's run counter) from the registers
alone, and `late` selects among them at the register inputs. The lock detector computes its run
for both decisions in the same way. `flow/equiv.sh 0951957 loop_filter lock_detect` proved the new
`pll_ctrl` equal to the old one with yosys by induction (838 of 838 equivalence points proven), so
the loop's behaviour did not change. The worst path from `late` fell from 6.28 to 2.53 ns in
synthesis, and the cell area grew by about 17 %.

The monitor registers each cycle's edge count, splits its count at bit 6 with the carry held for
one cycle, and closes a window one cycle after its last, on that registered count. The alarm
compares the registered count, one divided cycle later than before. The RTL tests of the monitor
passed unchanged, and two new ones read 2,000 edges and saturate 2,560 at 2,047.
