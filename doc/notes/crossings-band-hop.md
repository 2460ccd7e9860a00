# Band hop settles too slowly when cold with high resistors

## Seen

The oscillator bench stopped at its band hop (32 to 31 at fine 128) with "band hop: still
128 ppm from its final value at the end of the run" at ss_cold and "still 91 ppm" at ff_wcs.
The bench allows 70 ppm left at the end of the 115 ns after the hop. Every figure of the run was
lost with it, the band sweep's included, because the bench prints its figures only at the end.

| Corner | Left at the end (ppm) | Run |
|---|---|---|
| ss_cold (ss, 2.375 V, -40 C, wcs passives) | 128 | `signoff sim signoff/crossings.toml dco --corner ss_cold`, plain bench |
| ff_wcs (ff, 2.625 V, -40 C, wcs passives) | 91 | `signoff sim signoff/crossings.toml dco --corner ff_wcs`, through ring_speed.py |
| ff_hot | settled in 35.4 ns | through ring_speed.py |
| ss_bcs | passed, figure not kept | plain bench |

## Cause

Both corners that fail are cold and have wcs resistors. After the hop the bit 5 drain recharges
through its 100 kohm bias resistor (see the note on settling after a band hop), and that time
constant grows with the resistor and at low temperature, so the tail outlasts the run. The hot
corners with bcs resistors settle fast (35 ns at ff_hot against 62 ns at ff).

## Mend

The bank's drain bias resistors near 10 kohm, as already proposed, would shorten the tail about
ten times. The bench should also print the sweep's figures before it measures the hop, so that a
slow hop fails its own figure and not the range rows. Neither is done here.

## Band figures of the ff_wcs run

The sweep of the ff_wcs run was saved, and its `dco_bands.csv` was evaluated by hand with the
bench's own band function (`sentry.bands.figures`). Band 0 at fine 0 ran at 3.768 GHz and band 63
at fine 255 at 1.000 GHz, the least overlap was 36.7 % and the least fine span 1.55 coarse steps,
with no step out of order. These meet range_high, range_low, band_overlap and fine_span. The
bench deletes its stress waveforms once read, so lv_stress has no figure at ff_wcs.
