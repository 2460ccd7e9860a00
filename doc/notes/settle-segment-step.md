# Settling run at typical after the segment table

## Failure

With the four binary segments and their table, the settling run at tt peaks at 16.29 ps over its
last 20 cycles against the specification's 15 ps (settle bench, clean-clone CI runs of revisions
d3b9ed8 and 7eceba7, schematic with the behavioural ring and divider). The same runs gave 8.58 ps
at ss and 13.46 ps at ff. Before the change the run at tt met the row at 9.66 ps (the earlier
clean-clone run named in the README). The bench at revision d9e987e, run here with `signoff sim
signoff/sentry.toml settle --corner tt`, repeats 16.29 ps.

## Cause

The table gives code 5 at band 8 for N = 31 (entry f2, one and four units), not code 6. The
bench fitted its ring with the eight-unit segment alone and took the step as linear in the units,
so its ring stepped 5 times 31.26 ppm, or 156.3 ppm, a decision. The step compresses as units are
added, and the oscillator bench's steps at band 8 (133.4, 253.0 and 433.6 ppm at codes 4, 8 and
15 in the CI run of revision 7eceba7) put code 5 near 164.6 ppm. The generator's own check gives
164.2 ppm. The bench's ring therefore ran about 5 % short of the bank's step. The deck drives all
four segment pins, and the run's unit count sat at 0 and 5.

The rest of the peak is the limit cycle of the last acquisition gear, which the settling run never
leaves. Its digital proportional step of 2 fine codes (about 4.3 ps of phase a cycle at 211.6 ppm a
code) acts one reference cycle after the decision, against about 1.6 ps a cycle from the
proportional capacitor, and the loop swings 8 to 11 ps either side of the detector's offset. A
regression of the phase step of each cycle on the fine code and the decision reproduced the bench's
run within 0.03 ps rms (2.144 ps a code, 1.528 ps a decision), so the deck does what the fitted
numbers say. The peak follows small changes of the deck, as the table below shows.

| Loop deck of the bench at tt, revision d9e987e, run by hand (schematic) | Largest error, last 20 (ps) | Half peak to peak (ps) | Offset (ps) |
|---|---|---|---|
| as run by the bench | 16.29 | 11.17 | 2.78 |
| start phase 7 ps earlier | 14.25 | 10.14 | 2.78 |
| start phase 7 ps later | 16.35 | 11.17 | 2.51 |
| step of code 5 from the oscillator bench (32.92 ppm a unit) | 15.85 | 11.37 | 3.38 |
| divided clock as a pulse of two ring periods, 354 mV | 16.37 | 11.16 | 2.87 |
| gmin 1e-12 and rshunt 1e10, as in the whole loop's deck | 16.05 | 11.16 | 2.58 |

The run's offset stays near 2.5 to 3.4 ps with the divided clock's duty cycle and swing set as the
divider's and with the whole loop's shunts, against about 0.3 ps in the whole transistor loop
(ten late and early comparisons about the turn in its CI run at tt). The divider's own edge is
not symmetric (divp rises in 57 ps from 20 to 80 %, divn falls in 30 ps, and their crossings lie
4.2 ps before and 2.0 ps after the differential crossing, divider run of the bench at tt), while
the behavioural edge is. A deck with that asymmetry found no transient start, so it is not tried
here.

## Fix

The bench now reads the code that the logic's table gives for the ratio and the fitted band
(`rtl/prop_table.sv`) and measures the ring's step at that code, so the behavioural ring is exact
at both of the states that the loop switches between. The loop run saves the four segment pins,
and the bench fails if the logic drives another code, if a pin sits between its levels, or if the
table holds no single code from 1 to 15 for the entry. It prints `prop_code` and `prop_step_ppm`
in place of `prop_unit_ppm`. The design and the table are unchanged.

The divider's fit now runs three divided periods in place of four. Its delay comes from the last
two edges, and at tt it moved from 25.689 to 25.698 ps.

| Settle bench, schematic | tt | ss | ff |
|---|---|---|---|
| segment code | 5 | 5 | 6 |
| step of a decision (ppm) | 161.28 | 166.49 | 169.35 |
| largest phase error, last 20 cycles (ps) | 9.85 | 14.59 | 7.86 |
| mean frequency error, last 20 cycles (ppm) | 43.5 | 43.2 | 5.7 |
| half peak to peak, last 20 cycles (ps) | 8.33 | 10.92 | 4.37 |
| detector offset (ps) | 3.24 | 1.55 | 3.30 |
| CPU minutes | 6.53 | 5.80 | 7.90 |

The tt and ss columns come from one `signoff sim signoff/sentry.toml settle --corner tt,ss -j 2`
and the ff column from `signoff sim signoff/sentry.toml settle --corner ff`, revision 38e301a. The
row is met at every corner, but the figure moves by about 2 ps with the start phase, and ss moved
from 8.58 to 14.59 ps with a step change of 3 %. The margin at ss is therefore small, and the
row's figure is not robust until the limit cycle of the last acquisition gear and the bench's
offset of about 3 ps are reduced. The behavioural divided clock's asymmetric edge, fitted to the
bench's own divider run, is the next attempt on the offset.

## Smaller limit cycle, tried

Halving the acquisition gears' fine-code step (KP_FIRST 16 to 8, one code in the last gear) met
the row at tt at 12.21 ps with the former bench, with half the spread, but the phase undershot to
-23 ps and took about 40 cycles to settle, which the whole loop's 42 cycles, judged from cycle 22,
would not survive. The logic bench's cold start at N = 16 on the fast ring then locked at cycle
2,595, after its 2,500, and the model bench's worst cold start at tt rose from 21.0 to 23.2 us
(settle, logic and model benches, tt, schematic, revision 6da0482 with KP_FIRST 8 in
rtl/loop_filter.sv, a change not kept). A smaller limit cycle needs a last-gear fine step scaled by
the band's fine step rather than a smaller gain in every gear.

## Bench time

The bench took 6.65 CPU minutes at tt before the change on this machine (6.08 in the CI run) and
6.53 after it, with tt and ss running side by side. The 7.90 at ff was measured while other
simulations shared the machine, and the CI run gave 6.44 there before the change. The loop run alone takes about 4.9 CPU
minutes, nearly all of its 172,000 time points at the maximum step, and the ring fit about 1.1.
No cut that keeps every figure brings the bench to 5.4 minutes: the divider's shorter run saves
about 7 seconds, and the proportional ring run of a rejected fit round, or a shorter ring run,
would save under 30 seconds and move the fitted preset or step.
