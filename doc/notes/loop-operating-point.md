# Operating point of the whole loop

## Seen

The loop testbench's operating point failed with every block powered from its rails. Gmin
stepping and source stepping failed, and the transient fallback stopped with NaN in the matrix.
This happened with self-heating on and also with `selft=0` on every HBT. Nodesets on the bias
lines alone did not help. Neither did nodesets on every node outside the ring and divider, taken
from a converged run.

The first fix ramped a separate ring and divider rail after the operating point. The ramp coupled
a 2.4 V step through every bank cmim into the 100 kohm bias nodes. The ring then drifted for about
120 ns (see the note on bank settling).

## Cause

The divider's latches. With the divider's rail at 0 V and everything else powered, a plain
operating point converged in 6 s. With only the divider powered (ring unpowered), it failed. At
the ring's DC point the divider's clock is balanced, so every latch sits half transparent and half
holding between its two stable states, and Newton stalls there.

## Fix

The testbench finds the operating point with every rail up. A bench current source of 0.3 mA on
the divider's clock line (xpll.ckp) holds the clock at one level, as a tap at rest would sit, and
lets go at t = 0. A nodeset of 1 V on the four bias lines seeds the bias core out of its zero-current
state. With both, the operating point converges in 12 to 21 s at typical. Either alone fails.
A 40 ps current kick then starts the ring. The divided period is whole from the first divided
edge (1.8 ns), so the second divided edge (near 11.7 ns) serves as the first comparison.
(Hand runs at tt, schematic, in the loop bench's deck.)

The operating point is fragile. With the earlier HBT start-up sensor in the bias cell, adding
`dtemp` to the bias core's devices was enough to make it fail again at typical. It converged with
the NMOS start-up sensor (see the note on saturated start-up devices).

With one set of code drivers shared by the six banks, the same deck failed once more at typical:
gmin stepping, source stepping and the transient fallback all stopped on a singular matrix at a
PSP noise node or an rhigh inner node of a bank. Nodesets on every divider latch made it worse,
and the deck with the old banks failed with them too. More gmin steps or source steps did not
help. A shunt of 1 Tohm from every node to ground (`.option rshunt=1e12`, at most 2.5 pA a node)
let dynamic gmin stepping converge in 2,330 iterations (5 s); `rshunt=1e10` and `gmin=1e-11`
converged as well. The deck keeps `rshunt=1e12`, the clock hold and the bias nodeset.
(Hand runs of the loop bench's operating point at typical, schematic.)

The 1 Gohm shunt alone gave an operating point at tt, ss and ff (1,465, 1,970 and 638
iterations). The loop's 60-cycle run then stopped with "Timestep too small" at 461.8 ns, 8 ps
after a reference and a divided edge met at the detector in lock, naming the master's clock
transistor (xpd.xmaster.xqk1). Raising the iteration limit a time point to 60 stopped it at the
same instant. With a gmin of 1e-10 S as well (at most 0.25 nA a junction), the run went through
all 60 cycles, and the loop deck keeps both. With both options, the operating point converges at
tt but fails at ss and ff, so a deck of the whole loop at those corners (the lockstep bench) still
needs its own start. (Loop bench at tt, schematic; operating points by hand.)

## One start at every corner

At -40 C (ff) the deck above still failed. Dynamic and true gmin stepping, source stepping and
the transient fallback all left the bias core's nodes at NaN. Seeding the bias core's inner nodes
at fixed values near typical (b1 and b3 0.72 V, c3 1.7 V, e2 0.055 V, pg_ptat 1.25 V, pg_vbe
1.1 V, against 0.62 to 1.79 V over the corners for the bias cell alone) let the transient
fallback converge at ff with the loop bench's codes (band 8, fine 129), and changed nothing at
tt, where the bias lines and clock levels matched the old start to ten digits. The deck keeps
these nodesets. Going to the transient method directly (`optran 0 0 0 100n 10u 0`) failed at
both tt and ff.

With ff's own lock codes (band 17, fine 170) every method failed again, also after a converged
operating point at the default gmin was taken as the starting guess. The deck's `gmin=1e-10` is
the cause there: with the default gmin of 1e-12 S the same deck converged at once by dynamic gmin
stepping. At ss with ss's lock codes (band 0, fine 165) it is the other way round: 1e-10 S
converged and 1e-12 S failed, also with the bias core seeded from the bias cell's own operating
point. A gmin of 1e-11 S converged at all three corners with their codes. The gmin of 1e-10 S is
kept for the transient (see the note on the loop's time step), so the lockstep and ripple benches
start the same way at every corner:

1. An operating point of the deck with `gmin=1e-11` at the run's codes, every rail up.
2. An `.ic` line for every node it prints, in the runs that follow with the deck's own options.

| Corner | Codes (band, fine) | gmin 1e-10 (deck) | 1e-11 | 1e-12 |
|---|---|---|---|---|
| tt | 8, 129 | converges | | converges |
| tt | 8, 127 | | converges | converges |
| ss | 8, 129 | converges | | |
| ss | 0, 165 | converges | converges | fails |
| ff | 8, 129 | converges (transient fallback) | | converges |
| ff | 17, 170 | fails | | converges |
| ff | 17, 172 | | converges (source stepping) | |

With every node given, the runs that followed converged with the deck's gmin at every corner,
and their rings and dividers ran (see the lockstep bench's notes). The window between 1e-12 and
1e-10 S is narrow, so the start stays fragile: a code or corner that fails at 1e-11 S needs the
bias core's convergence looked at rather than another gmin.

(Hand runs of the loop deck's operating point at the codes shown, and the lockstep bench's
operating points and runs at tt, ss and ff, schematic.)

## The loop bench's own start

With the loop bench's presets from the oscillator's table at each corner (band 8 fine 148, band
0 fine 186, band 18 fine 73), rshunt 1e9 and gmin 1e-10 converged by dynamic gmin stepping at tt
and ss, and at ff every method failed, the transient fallback included. Plain Newton failed at
every corner and with every option below, even from a nodeset on every named node at the
solution's own values at tt. A nodeset on every divider latch, with or without the clock hold,
also failed at ff. Dynamic gmin stepping converged at all three corners with the default gmin
and rshunt 1e10, so the loop deck takes these.

| Options (operating point of the loop deck's phase run) | tt | ss | ff |
|---|---|---|---|
| rshunt 1e9, gmin 1e-10 (deck before) | gmin stepping | gmin stepping | fails |
| rshunt 1e9, default gmin | gmin stepping | fails | gmin stepping |
| rshunt 1e9, gmin 1e-11 | gmin stepping | gmin stepping | fails |
| rshunt 1e8, default gmin | | | fails |
| rshunt 1e10, default gmin (deck) | gmin stepping | gmin stepping | gmin stepping |

The codes then moved to band 8 fine 134, band 0 fine 174 and band 18 fine 60 (see the note on the
presets' bow), and the deck's operating point again converged by dynamic gmin stepping at every
corner, with the clock hold and the bias nodesets as before.
(Hand runs of the phase run's operating point at each corner, and loop bench at tt, ss and ff,
schematic, revision 8315303, a working revision that is not in the history (its work was committed as 020387b).)

## Lockstep's start at the deck's options

The lockstep bench solves the whole deck's operating point at the model's start codes before its
runs. After the deck moved to rshunt 1e10, its own gmin override of 1e-11 S stopped the
operating point at ss at band 0, fine 183 ("Timestep too small" in xpll.xbias.xq1). With the
deck's own options the same operating point solved at tt, ss and ff, so the override was dropped
(hand runs of the bench's `lockstep_fitted_op` deck at each corner, then the `lockstep` bench at
tt, ss and ff, schematic).
