# The whole loop at N = 16 and N = 23

The loop bench runs N = 31 alone. The same deck was run by hand at N = 16 (1.6 GHz) and N = 23
(2.3 GHz) at typical, with the four binary proportional segments chosen by the logic's table from
the ratio and band[5:2], and with the deck's step control. Both locked, N = 16 with a gmin of
1e-11 S added to the deck's options. These runs are not part of CI.

## Setup

Each ratio has a cosim build of its own, with the ratio and the oscillator bench's presets for
that ratio as reset values, in the last acquisition gear. The presets are those that `signoff sim
signoff/sentry.toml dco --corner tt` printed at revision d9e987e (schematic).

| N | RESET_RATIO | Band | Fine | Preset error in the dco bench (ppm) | Segment code from the table |
|---|---|---|---|---|---|
| 16 | 0 | 40 | 146 | 21.3 | 9 |
| 23 | 7 | 20 | 172 | -10.6 | 7 |
| 31 | 15 | 8 | 131 | -109.0 | 5 |

The N = 31 row is the loop bench's own build (`loop_tt`), for comparison. The N = 16 build, for
example:

    make build/cosim_ratios/n16_tt/pll_cosim.so COSIM_DIR=build/cosim_ratios \
        COSIM_PARAMS="RESET_CTRL=53 RESET_RATIO=0 RESET_PRESET_BAND=40 RESET_PRESET_FINE=146 BIAS_WAIT=0 CODES_FROM_RESET=1"

The loop bench's code ran with its module settings changed for the ratio. These were RATIO, the
library path, and STEP from `sentry.spice.max_step(N * 100 MHz)`, which is 6.45 ps at both ratios
since a 50th of the ring period (12.5 and 8.7 ps) is longer than the edge limit. The model
comparison was left out, and the segment and band pins were saved as well. Every other setting is
the bench's own at revision d9e987e (62 ps start error, 42 cycles with the last 20 judged, a 16 ns
phase run, no breakpoints, rshunt 1e10 at the default gmin). The kit header and the cells came
from a `signoff sim signoff/sentry.toml loop --corner tt` run of the same revision.

## Results

| N | Solver options | initial_phase_ps | final_phase_ps | freq_error_ppm | power_mw | preset_error_ppm | CPU minutes |
|---|---|---|---|---|---|---|---|
| 16 | gmin 1e-11 | 62.0 | 12.6 | 85.1 | 39.0 | -128 | 12.9 |
| 23 | deck's own | 62.0 | 12.6 | 7.6 | 39.3 | -223 | 17.1 |
| 31 | deck's own | 61.7 | 9.41 | 44.9 | 39.4 | -359 | 18.1 with the model comparison |

(Hand runs at tt, schematic, loop bench code of revision d9e987e with the changes above. The N = 31
row is `signoff sim signoff/sentry.toml loop --corner tt` of the same revision.)

The table's segment code held from the logic's first output to the end of each run, and the band
stayed at its preset. The phase error first changed sign at comparison 25 at N = 16, 23 at N = 23
and 19 at N = 31, counted from 0 at the first comparison. At N = 16 the judged window (comparisons
22 to 41) therefore starts on the end of the slew, whose 12.6 ps at comparison 22 sets
final_phase_ps, and the frequency error includes it too. After the sign change the error stayed
within 11.1 ps. At N = 23 the first overshoot, -12.6 ps at comparison 24, sets the figure.

The preset errors are taken by the bench from the output after the ring's start-up. They lie
about 150 to 250 ppm below the dco bench's at the same codes, where the ring runs alone with
stand-in loads on its taps (`signoff/pending`, ring_fit_offset).

## The start and the time step at N = 16

With the deck's own options the operating point at N = 16 did not converge. Dynamic and true gmin
stepping, source stepping and the transient fallback all failed, naming the bias core's xq1 and a
singular matrix at an rhigh inner node of a bank. The failure follows the ratio and not the codes.
The phase run's operating point failed at N = 16 at band 40 fine 145, 146, 147 and 149, band 20
fine 172 and band 8 fine 131, and converged by dynamic gmin stepping at band 40 fine 146 with the
ratio set to N = 17, 24 and 31, and at N = 23 and N = 31 with their own presets. With gmin 1e-11 S
it converged at N = 16 in 5 s.

The second attempt solved the operating point at gmin 1e-11 S and started both runs from `.ic`
lines on every node, as the lockstep bench starts its runs, with the deck's own options. The loop
locked, but the main run stopped with "Timestep too small" at 413.2 ns, naming xpll.divp, 19 ps
after the 41st compared divided edge and one comparison short of the 42. Its 41 phase errors
matched the third run's within 0.15 ps. The third attempt ran both runs with gmin 1e-11 S
throughout, the value with which the note on the loop's operating point once solved the deck at
all three corners, and went through its 42 cycles with the results above. The deck's start and
time step are therefore still fragile at N = 16 with the present bank, as that note found for
other codes and corners.

## Earlier runs

Hand runs with the former proportional segments of two and three units chosen by band, from the
presets 40, 149 (N = 16) and 20, 175 (N = 23), locked at 45 cycles with final phase errors of 10.4
and 10.5 ps. Their operating points converged with the deck's own options. Before that, runs with
a maximum step of 12.5 ps at 1.6 GHz stopped with a collapsed time step, and runs from presets of
the model's ring fit started the ring 2,347 ppm (N = 16) and 7,245 ppm (N = 23) slow and did not
lock.
