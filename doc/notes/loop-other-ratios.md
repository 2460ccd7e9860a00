# The whole loop at N = 16 and N = 23

The loop bench runs N = 31 alone. The same deck was run by hand at N = 16 (1.6 GHz) and N = 23
(2.3 GHz) at typical to show that it locks at other ratios from presets of the oscillator's own
table and with the project's step control. These runs are not part of CI.

## Setup

Each ratio has a cosim build of its own, with the ratio and the dco bench's presets for that
label (preset_band_n16, preset_fine_n16 and preset_band_n23, preset_fine_n23 at tt) as reset
values, in the last acquisition gear:

| N | RESET_RATIO | Band | Fine |
|---|---|---|---|
| 16 | 0 | 40 | 149 |
| 23 | 7 | 20 | 175 |

The N = 16 build, for example:

    make build/cosim_ratios/n16_tt/pll_cosim.so COSIM_DIR=build/cosim_ratios \
        COSIM_PARAMS="RESET_CTRL=53 RESET_RATIO=0 RESET_PRESET_BAND=40 RESET_PRESET_FINE=149 BIAS_WAIT=0 CODES_FROM_RESET=1"

The loop bench's code ran with its module settings changed for the ratio: RATIO, the library
path, and STEP from `sentry.spice.max_step(N * 100 MHz)`, which is 6.45 ps at both ratios since
a 50th of the ring period (12.5 and 8.7 ps) is longer than the edge limit. Every other setting
is the bench's own at that revision (62 ps start error, 45 cycles with the last 20 judged, a
25 ns phase run, no breakpoints, rshunt 1e10 at the default gmin), and the model comparison was
left out.

## Results

| N | Preset error (ppm) | initial_phase_ps | final_phase_ps | freq_error_ppm | power_mw | CPU minutes |
|---|---|---|---|---|---|---|
| 16 | -153 | 62.0 | 10.4 | 12.3 | 39.0 | 14.6 |
| 23 | -274 | 61.9 | 10.5 | 35.8 | 39.3 | 16.0 |

Both operating points converged by dynamic gmin stepping, and both runs went through their 45
cycles without a time-step stop. The phase error first crossed zero after 24 cycles at N = 16 and
22 at N = 23, against 20 at N = 31.
(Hand runs at tt, schematic, loop bench deck and settings of revision 8315303.)

## Earlier runs

Runs made for a review of the design (tt, schematic) found two faults. With a maximum step of 12.5 ps at 1.6 GHz (a 50th of the period) the phase run stopped with a
collapsed time step. At 6.45 ps both ratios ran their 60 cycles but did not lock, because their
presets came from the model's ring fit and started the ring 2,347 ppm (N = 16) and 7,245 ppm
(N = 23) slow. The presets above come from the dco bench, whose fine codes are read off runs
about the first guess (see the note on the presets' bow).

These runs used the former proportional segments of two and three units chosen by band. They
were not rerun with the four binary segments and their table.
