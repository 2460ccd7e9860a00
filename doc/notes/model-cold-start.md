# Cold starts that do not lock

## Seen

The model bench at tt (stand-in block figures, schematic) locks from a cold start in 17.3 to 18.1 us
at 12 of the 16 ratios, and not within 40 us at N = 21, 23, 24 and 31 (seeds 21, 23, 24, 31). At ss
N = 20, 23 and 25 fail and the rest lock in 17.5 to 17.8 us, and at ff N = 29 and 31 fail and the
rest lock in 17.3 to 20.7 us. At
N = 31 with seed 1 the same start locks in 17.5 us. In the failing N = 31 run the band search ends at
band 6, where the fitted ring needs fine 254 for 3.1 GHz; the acquisition gears leave the code near
150 and the loop slips cycles in the last acquisition gear. At ff with the stand-in, N = 31 ended at
band 15, 1.7 % fast at fine 128 (target at fine 210), and did not lock either.

## Cause

The search's last step decides between two bands that both hold the target within the fine span,
and the count's resolution (0.39 % over 256 cycles) makes the choice a matter of the edges' phase.
The band it keeps can leave more residual than the first acquisition gear captures, which is the
residual that the logic's acquisition integral must exceed (twice the square of the residual a
cycle).

From the preset codes without the search (the bench's tracking runs) the ff run at N = 16 locked
only at cycle 2,080, after about 1,600 cycles in the last acquisition gear, so it missed the
8,192-cycle window that the bandwidth is taken over.

## Fix

None in the model. The logic's band search and acquisition gear are being mended; the model bench
reruns every ratio from a cold start with its own seed and counts the ratios that fail
(`unlocked_ratios`), so the fix can be checked at every corner.
