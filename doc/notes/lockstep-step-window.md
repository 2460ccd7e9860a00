# Lockstep's proportional step at ff

## Seen

The lockstep bench's step of one decision on transistors read 179.5 ppm at ff in the previous
landing and 178.9 ppm on a deck that still placed breakpoints, but 156.3 ppm once the deck ran
without breakpoints at chgtol 1e-17, against the model's 197.0 ppm (model_error_pct 20.6 %
against the row's 20). At tt and ss the two agree within 2.3 % (`lockstep` bench, ten held
cycles each way, schematic, in the clean-clone CI run named in the README).

## Cause

The step is the difference of the two held runs' ring frequency over about 9 ns, from the first
divided edge to the second comparison, before the logic moves a code. With truncation control
binding, the grid differs from run to run, and a 9 ns window carries about 20 ppm of that
difference, an eighth of the step.

## Fix

None yet; the row stands on the pending list. A fit of each held period's frequency against the
fine code that the logic sets in it would use all ten cycles of each run.

## Held cycles

The step is still taken from the first cycle of each held run, before the logic moves a code, and
the row is met (model_error_pct 1.7 % at ff, clean-clone CI run of revision 7eceba7). The held runs
were cut from ten cycles each way to five, which is the specification's ten reference cycles on
transistors in all, because every further cycle only adds to the count and sign checks. The bench
went from 13.8 to 11.1 CPU minutes at ff and from 10.3 to 8.6 at tt with the same step, count and
sign figures (`signoff sim` at ff and tt, schematic, revision c0aed7d, on a machine with five other
simulations running). It stays above its budget of 8, since the model's block measurements, the
phase run and the starts of the two held runs cost about 7 CPU minutes at ff before the first held
cycle.
