# Presets off by the fine code's bow

## Seen

The dco bench's presets for 3.1 GHz started the whole loop's ring about 0.3 % slow. At band 8
fine 148 (tt) and band 0 fine 186 (ss) the loop bench's phase run read the ring 3,190 and 2,641 ppm
below 3.1 GHz, and the dco bench's own supply runs at the same codes read 3,054, 2,543 and 2,668
ppm below it at tt, ss and ff (band 18 fine 73), so the oscillator alone and the loop agree within
about 140 ppm. In the last acquisition gear the integral moves the ring by about 58 ppm a
reference cycle, so the frequency error was gone only after about 55 cycles, with the phase error
at 895 ps (tt) and 612 ps (ss). Neither corner locked in 60 cycles. A run of the model around the
RTL from a ring 3,190 ppm slow gave the same picture: 805 ps in the last acquisition gear, and
38 ps and 62 ps after 60 cycles when started in gears 1 and 0.
(dco and loop benches at tt, ss and ff, schematic, revision 36ed67f, a working revision that is not in the history (its work was committed as 020387b); model by hand.)

## Cause

The preset was read off the straight line between the band's frequencies at fine 0 and fine 255.
The ring's frequency bows below that line towards mid-scale, so the line's code is too high. At
band 8 (tt) the line puts 3.1 GHz at fine 148 and the ring reaches it at fine 134, 14 codes of
about 216 ppm.

## Fix

The dco bench measures the ring at the line's code and 24 codes below it, and takes the fine
code where straight lines through these points and the two rails reach the target. The bow puts
the target below the line's code, so the code 24 above it is measured only when the target lies
past it. The bench then measures the ring at the chosen codes and prints the residual as
preset_error_ppm_<label>, next to the line's code (preset_guess_fine_<label>). These runs last 12 cycles each and add about 0.8 CPU
minutes to the bench. They take `sentry.spice.max_step` at the bench's frequency estimate, which
runs about 10 % high, so at 3.1 GHz their step is 6.04 ps against the loop's 6.45 ps.

| Corner | Label | Band | Line's fine | Fine | Residual (ppm) |
|---|---|---|---|---|---|
| tt | n31 | 8 | 148 | 134 | -137 |
| tt | n23 | 20 | 184 | 175 | 14 |
| tt | n16 | 40 | 154 | 149 | 47 |
| ss | n31 | 0 | 186 | 174 | 47 |
| ss | n23 | 11 | 147 | 138 | -83 |
| ss | n16 | 27 | 170 | 167 | -56 |
| ff | n31 | 18 | 73 | 60 | 38 |
| ff | n23 | 33 | 107 | 96 | 17 |
| ff | n16 | 57 | 126 | 122 | 3 |

(dco bench at each corner, schematic, revision ead4c5c, a working revision that is not in the history (its work was committed as 020387b); 7.3, 9.0 and 9.0 CPU minutes at tt, ss
and ff.)

The whole loop's ring then started 437, 178 and 330 ppm slow at tt, ss and ff, against the
residuals of -137, 47 and 38 ppm. Trap reads a ring slower at a longer step, by about 38 ppm/ps²
(see the note on the loop's time step), which accounts for about 195 ppm of the 225 to 368 ppm
between them, and the loop's loads for the rest.
(Loop bench at tt, ss and ff, schematic, revision 8315303, a working revision that is not in the history (its work was committed as 020387b).)
