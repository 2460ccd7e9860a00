# Settling run stopped by a collapsed time step

## Seen

Settling runs stop with "Timestep too small" at a time step of 1.6e-23 s (delmin over 8). Every
stop examined falls 5 to 20 ps after a divided edge crosses at the detector's inputs, rising or
falling, whether or not a reference edge arrives at the same time. The device or node that the
solver names changes from run to run (the master's clock transistor xpd.xmaster.xqk1, divp, the
decision converter's xpd.xconv.xq1 and xpd.xconv.bp, the bias core's xbias.xq1), so it is a victim.
A stop is deterministic for a given deck, but any change to the deck moves it.

The runs before self-heating was switched off, and the first runs with `selft=0`, are kept in the
history of this note. With `selft=0` and the NMOS start-up sensors the settling run of the earlier
bench still stopped at typical (212.56 ns). Raising itl4 to 100, vntol to 1e-4 or reltol to 2e-3 gave
the same stop at the same time point, so Newton fails even at the smallest step and more
iterations do not help. KLU (22.0 ns without the logic), Gear (482.6 ns), abstol 1e-10 with
chgtol 1e-15 (52.6 ns) and trtol 1 (52.6 ns) moved the stop.

## Cause

The stop needs a divided clock driven by a behavioural source. The decks below were cut from the
earlier bench at typical (schematic, 12.9 ps maximum step, the bias cell started from its own
solution, gmin 1e-10 S and 100 Mohm shunts); each ran for up to 1 us.

| Deck | Result |
|---|---|
| bias, ref_buf, bbpd, cml2cmos and the co-simulated logic, divided clock from the fitted B-source divider | stop at 212.56 ns |
| same without the logic, codes from sources | stop at 212.63 ns |
| same with the logic, divided clock from a pulse source sweeping the comparison over -26 to +11 ps | stop at 492.57 ns |
| same without the logic, pulse source | 100 cycles, no stop |
| without the logic, ref_buf and cml2cmos (reference from a pulse source through 750 ohm), B-source divider | stop at 52.6 ns |
| same, divided clock a B-source function of time alone at 3.1 GHz / 31 | 100 cycles, no stop (three edge positions) |
| same, B-source function of time alone, 100 ppm off 3.1 GHz / 31 | stop at 17.6 ns |
| same at -100 ppm | stop at 222.7 ns |
| same at +100 ppm, time taken from a PWL ramp source in place of `time` | stop at 232.6 ns |
| same at +100 ppm, linear edge clipped in place of tanh | stop at the first edge (2.65 ns) |
| same at +100 ppm, pulse source of the same period | 100 cycles, no stop |
| same at +100 ppm, B-source with breakpoints 40 ps either side of each edge | stop at 822.6 ns |

Neither the reference buffer, the converter nor the logic is needed for the stop. The detector
and the bias cell driven from a behavioural divided clock stop within a few cycles once the
divided edge moves against the time grid from one cycle to the next. With an exactly periodic
divided clock every cycle repeats the first one, which passed. A pulse source did not stop in any
run, and breakpoints at the behavioural edges delayed the stop by a factor of four or more.
The stop is therefore numerical, in the solution of the HBT detector against a dependent source
without breakpoints at its edges. It is not isolated further: the kit's npn13G2 is a built-in
VBIC model, and its equations were not instrumented.

## Fix

None that holds. The settling bench now adds a breakpoint every 5 ps from 60 ps before to 140 ps
after each rising and falling divided edge, and solves with KLU, which is what the loop bench
uses. Runs of the new bench at typical (the same deck with the variations named) gave:

| Variation of the loop deck | Result |
|---|---|
| breakpoints every 4 ps, -40 to +60 ps about the comparison | 100 cycles |
| breakpoints every 5 ps, -60 to +140 ps about the comparison | stop at 137.56 ns |
| same with a 26 ps divider edge | 100 cycles |
| same with a 26 ps edge and a 354 mV swing | stop at 907.6 ns |
| same (20 ps edge) with KLU | 100 cycles, 2.8 CPU minutes |
| KLU without breakpoints | stop at 382.6 ns |
| KLU and breakpoints about rising edges only, slow corner | stop at 277.8 ns, a falling edge |

With breakpoints about both edges and KLU, the bench completed its 100 cycles at every corner
(`signoff sim signoff/sentry.toml settle --corner C`, schematic):

| Figure | tt | ss | ff |
|---|---|---|---|
| phase error at the first comparison (ps) | 75.3 | 74.1 | 75.9 |
| largest phase error, last 20 cycles (ps) | 11.6 | 12.9 | 8.9 |
| mean frequency error, last 20 cycles (ppm) | 1.4 | 44.3 | 0.8 |
| detector offset (ps) | -0.40 | -2.53 | 0.83 |
| reference buffer delay to the detector (ps) | 563 | 799 | 428 |
| preset band, fine | 8, 125 | 0, 165 | 17, 170 |
| CPU minutes, whole bench | 4.76 | 4.26 | 4.55 |
| of which the loop run, about | 3.1 | 3.1 | 2.7 |

The same loop decks rerun by hand with the start phase moved by 7 ps (a different sequence of
edges against the time grid) completed at every corner: 11.8 ps and 4.0 ppm at tt, 10.7 ps and 3.1 ppm at ss, and
8.8 ps and 0.8 ppm at ff, with offsets of -0.53, -2.47 and 0.81 ps.

Because the stop depends on where the edges fall, these passes show that the stop has become
rare, not that it is gone. A lasting fix needs either a divided clock that the solver takes as an
independent source or the cause inside the detector's HBT solution found, and it is open.

## Without breakpoints

Since `chgtol=1e-17` lets truncation control bind on the CML nodes, the breakpoints were dropped
from the settling loop. At tt the run then stopped at 312.6 ns (trouble at refn), at 572.6 ns with
vntol 1e-4, at 732.6 ns with xmu 0.4, and at 392.6 ns with a CML stage (the retimer's output
devices) between the behavioural divided clock and the detector. With trtol 1 it ran its 100
cycles and read 9.66 ps, 17.2 ppm and an offset of 2.83 ps against 9.70 ps, 43.3 ppm and 2.75 ps
with breakpoints (settle bench, tt, schematic, 6.45 ps maximum step). The loop deck keeps
trtol 1. The bench took 6.44 CPU minutes against its budget of 6, since the loop run now takes
its maximum step from `sentry.spice.max_step` (6.45 ps) in place of 12.9 ps, and trtol 1 adds
time points at the edges.

| Settle bench without breakpoints, trtol 1, schematic | tt | ss | ff |
|---|---|---|---|
| largest phase error, last 20 cycles (ps) | 9.66 | 12.89 | 11.99 |
| mean frequency error, last 20 cycles (ppm) | 17.2 | 41.2 | 3.06 |
| detector offset (ps) | 2.83 | 1.63 | 3.95 |
| CPU minutes (budget 6) | 6.44 | 6.08 | 7.45 |
