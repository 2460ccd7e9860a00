# Ring table of the logic bench

## Seen

The logic bench's ring table (`tests/cases/logic_ring_tt.json`) had been written from figures
typed in by hand from an earlier oscillator bank. It took the proportional step as 28.1 ppm at
band 0 and 12.1 ppm at band 63 for each step of the segment code, so codes 1, 2 and 3 gave one,
two and three times that. The bank as built weighs its segments two and three units, and the
oscillator bench at tt gives 161 ppm for code 1 at band 0 and 153 ppm for code 3 at band 63. For
the code that the logic selects at each band, the table's step was 3.5 to 5.8 times too small. The band table was a straight line in period between the two
ends, while the bank's binary weights leave steps of their own at each band.

## Cause

The table's generator held a copy of the oscillator figures, which was not renewed when the
proportional capacitor was raised, and it modelled a segment code as a count of equal units.

## Fix

`benches/logic/ring_table.py` reads a dco run at tt (its printed figures and its `dco_bands.csv`),
keeps them with the run's folder and commit in `tests/cases/dco_figures_tt.json`, and writes the
table from them with a first field that names the generator and the run. The table holds the
bench's 64 bands at fine 0 and 255, and a step for each segment code. The steps are printed at
every fourth band and band 63, and are interpolated linearly between them. Leaving out one
printed band and interpolating over the gap of eight bands misses it by 4.5 % rms and 9.5 % at
worst, so the gaps of four bands are expected to do better. Within a band a segment adds a fixed
period, so its step is the printed one at fine 0 and about 6 % smaller at fine 255 in band 0.

The generator fails on a missing figure, a figure that is not a number, a band table that is short
or out of order, and on printed ends or LSBs that disagree with the band table. `make ring-table`
reruns the dco bench at tt and regenerates both files, which is needed whenever the ring or its
loads change.

## Effect

Logic bench at tt, model loop with the RTL in Verilator, before (`/tmp/logictable/logic_before`,
old table) and after (`/tmp/logictable/logic_after`, table from the dco run
`/tmp/logictable/dco_tt`, schematic).

| Figure | Before | After |
|---|---|---|
| failed checks | 1 | 1 |
| calibrations that cannot succeed, flagged | 1 | 1 |
| worst monitor read error (%) | 0.1054 | 0.1054 |
| lost reference alarm, worst (reference periods) | 13.89 | 13.61 |
| off-frequency alarm, worst (reference periods) | 741 | 741 |
| false alarms | 0 | 0 |
| tracking share of the locked spans (%) | 96.2 | 98.4 |
| returns to acquisition after lock | 5 | 2 |

The one failed check is the same in both runs, the wide least-span case on the stand-in ring,
which locks at cycle 3,265 against 2,500 and does not use the table.
