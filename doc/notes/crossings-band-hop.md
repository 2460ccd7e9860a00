# Band hop settles too slowly when cold with high resistors

## Seen

The oscillator bench stopped at its band hop (32 to 31 at fine 128) with "band hop: still
128 ppm from its final value at the end of the run" at ss_cold and "still 91 ppm" at ff_wcs.
The bench allows 70 ppm left at the end of the 115 ns after the hop. Every figure of the run was
lost with it, the band sweep's included, because the bench prints its figures only at the end.

| Corner | Left at the end (ppm) | Run |
|---|---|---|
| ss_cold (ss, 2.375 V, -40 C, wcs passives) | 128 | `signoff sim signoff/crossings.toml dco --corner ss_cold`, plain bench |
| ss_cold | 133 | the same through ring_speed.py |
| ff_wcs (ff, 2.625 V, -40 C, wcs passives) | 91 | `signoff sim signoff/crossings.toml dco --corner ff_wcs`, through ring_speed.py |
| ff_hot | settled in 35.4 ns | through ring_speed.py |
| ss_bcs | settled in 45.5 ns | through ring_speed.py |

## Cause

After the hop the bit 5 drain recharges through its 100 kohm bias resistor (see the note on
settling after a band hop). Both corners that fail are cold and have wcs resistors, while the hot
corners with bcs resistors settle in time (35 ns at ff_hot against 62 ns at ff), which fits a
recharge time constant that grows with the resistor. The tail's time constant at each crossing was
not fitted, so how much of the change comes from the resistor and how much from the switches'
leakage at temperature is not known.

## Mend

The bank's drain bias resistors near 10 kohm, as already proposed, would shorten the tail about
ten times. The bench should also print the sweep's figures before it measures the hop, so that a
slow hop fails its own figure and not the range rows. Neither is done here.

## Band figures of the stopped runs

The band sweeps of the ff_wcs run and of the ss_cold run through ring_speed.py were saved, and
their `dco_bands.csv` were evaluated by hand with the bench's own band function
(`sentry.bands.figures`).

| Figure | Row | ss_cold | ff_wcs |
|---|---|---|---|
| band 0, fine 0 (GHz) | range_high, at least 3.1 | 3.519 | 3.768 |
| band 63, fine 255 (GHz) | range_low, at most 1.6 | 0.976 | 1.000 |
| least overlap of adjacent bands (%) | band_overlap, at least 10 | 31.6 | 36.7 |
| least fine span (coarse steps) | fine_span, at least 1.2 | 1.43 | 1.55 |

Every band stepped in order. The bench deletes its stress waveforms once read, so lv_stress has
no figure at these two corners.
