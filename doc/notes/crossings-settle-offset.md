# Settling run misses lock_corners when slow and cold

## Seen

The settle bench at ss_cold (ss devices, 2.375 V and 1.14 V, -40 C, wcs passives, schematic,
`signoff sim signoff/crossings.toml settle --corner ss_cold`, plain bench) locked in frequency
but gave a largest phase error over the last 20 cycles of 16.05 ps against the 15 ps of
lock_corners.

| Figure | ss_cold | ss (signed-off corner) |
|---|---|---|
| largest phase error, last 20 cycles (ps) | 16.05 | 14.1 |
| detector offset (ps) | 5.64 | 2.60 |
| limit cycle, half peak to peak (ps) | 10.72 | |
| mean frequency error (ppm) | 1.99 | 0.8 |
| reference buffer's delay to the detector (ps) | 703 | 799 |

The ss column is the settle bench's run at the signed-off slow corner given in the README.

## Cause

The loop settles about the detector's offset, and at ss_cold the offset in this run is 5.64 ps,
above the 5 ps that the loop allows, and the limit cycle of about 10.7 ps either side of it reaches
16 ps on one side. The detector's own deck at the same corner (`benches/periphery/bbpd.sp`,
through `benches/crossings/periphery.py`) gives -1.05 ps, with its divided clock from a CML stage.
As at the signed-off corners, the settling run's behavioural divided clock gives a larger offset
than the detector's deck, so part of the miss may belong to the bench and not to the detector.

## Mend

Two things are open. The settling run's divided edge should take the shape of the divider's
(its rise time and swing at the detector's inputs), so that the offset it sees is the one the
loop would see. If the offset stays above 5 ps at ss_cold, the 500 ohm resistors in front of the
master's data pair, sized at tt, need sizing over temperature as well. Neither is done here.

## Without breakpoints

Rerun with the loop deck at trtol 1 and no breakpoints, its loop at the 6.45 ps maximum step
(`signoff sim signoff/crossings.toml settle --corner ss_cold`, schematic), the run still misses:
18.97 ps over the last 20 cycles, 74.2 ppm, a detector offset of 5.50 ps and a limit cycle of
12.25 ps either side. The model's detector deck, now clocked by the whole divider, gives 1.45 ps
at the same crossing (its runs by hand with the crossing's header and netlist), so the miss
follows the settling run's behavioural divided clock rather than the detector. The settling
run's divided edge still has to take the divider's shape before the bbpd is changed for it.
