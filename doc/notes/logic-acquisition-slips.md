# Acquisition slipped cycles and never reached a rail

## Seen

Around the stand-in ring (GeometricRing, f_band0 4.0 GHz, 3 % a band, 170 fine codes a band,
harness defaults, N = 31, BIAS_WAIT 100), the band search ended at band 7 with fine 128 where the
target needs fine 275. The acquisition gears then slipped cycles with fine between 164 and 175 for
6,000 reference cycles, never drove the code to its rail, and neither hopped nor locked. At
f_band0 3.97 GHz the same start locked.

Once slips were detected, three more faults showed in the logic bench (benches/logic, model
harness):

- On a ring of 1.2 bands of fine span (212 codes a band) with the target at band 7 fine 230, the
  rule of 64 one-sided decisions on a rail hopped up and down between bands 7 and 8 until the four
  hops ran out, in four of four seeds. The code sat on its rail while the phase, still near half a
  period, recovered at 7 to 35 ps a cycle, so the decisions stayed one-sided for over 64 cycles
  while the ring already ran the other way.
- A hop made in gear 1 kept gear 1, and the gears stepped down every 128 cycles while the phase
  still swung by 4 ns, so the loop reached tracking slipping (table ring, N = 31, 0.5 % case).
- A tracking hop re-centres by 171 codes, but the table ring has 134 codes a band at band 18, so
  the hop moved the frequency by about 0.5 %. The returned gear could not capture that, and the
  loop slipped for 900 cycles until the locked edge count dropped lock (N = 23, slow drift).

## Cause

The search leaves a residual of 0 to 1 band fast, and up to 0.78 % more where a 128-cycle count
reads one low. From fine 128 only 0.6 to 0.75 band lies above the start. A bang-bang loop captures
only about sqrt(2 Ki) of frequency error, so beyond that the decisions stay balanced and the
integral stalls below the rail. A run of one-sided decisions on a rail tells the phase's side,
not whether the code is out of reach.

## Fix

In acquisition the loop filter counts divided edges against reference cycles. A drift of two
edges is a true slip, because an edge on the sampling instant moves the count by one only. A slip
kicks the integral by 16 codes toward the target and restarts the gears from gear 0. A slip after
the code has touched its rail hops the band, which replaces the rule of 64 one-sided decisions.
The drift rests while the divided clock is missing for 4 cycles, as in the settling run that holds
it low. A hop restarts the gears from gear 0, and a gear steps down only after an averaging window
without a run of 16 equal decisions. A tracking hop goes back to acquisition in gear 1, keeping
lock and the hop count. The search compares bands at fine 24 and the loop starts there, so a
residual of one band stays within reach at 1.2 bands of span, and band 63 may count 3 over 256
before the search fails.

With these, all six stand-in targets across one band (f_band0 3.95 to 4.075 GHz) lock within 1,795
to 2,196 reference cycles, and every case of the logic bench passes except the one below.

## Open

On the 1.2-band ring with the target at band 7 fine 250 (just short of a whole band above fine
24), a 128-cycle count read band 8 one low, the loop locked near the top rail, and the tracking
hop's mismatch sent it through acquisition again. Lock came at 3,192 cycles (31.9 us) against 25
us, and at 3,123 to 3,407 cycles for fine 245 and 250 in four seeds. Fine 190 to 230 lock in 1,858
to 2,350 cycles. The search's quantisation (1 band plus 0.78 %) does not fit 1.2 bands less the
16-code guards, so either the span or the count length must grow, or the hop span must follow the
ring. The bench keeps the case as a listed miss.

The count that reads band 8 low is its settling. Band 8 at fine 24 runs 0.2 % fast, 128.26 edges
over the window, but the step before tested band 16, and the bench's ring lags a band change with
a time constant of 75 ns, so after the 4-cycle wait the ring is still 12 % slow and the window
loses 0.93 edges. The search read 127, 144, 273 and 264 at bands 8, 4, 6 and 7, so no count was
kept on a tie, and a start higher after a tie leaves this case as it was. The oscillator bench's
tail time constant is 28 ns and the model bench fits 33 ns at tt, which would cost 0.21 edges
here. The bank's settling biases the search's counts far more than the 10 ppm of a one-band hop
after the large hops of its first steps, 0.2 to 0.4 edges at 33 ns and up to 1.7 edges at 75 ns.

With the hop of an integral held on its rail (`doc/notes/logic-rail-hop.md`) the loop leaves band
7 from fine 255 at cycle 1,822 and locks on band 8 at cycle 2,590 (25.9 us), against 3,228
before (`signoff sim signoff/sentry.toml logic --corner tt`, revisions d9e987e and e0c6a13,
model). Waits that scale with the hop, four cycles for each doubling of it, would hold the bias
under 0.2 edges in the bench's ring for 0.4 us more on every cold start; they are not built.
