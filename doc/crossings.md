# Corner crossings

The signed-off corners pair slow devices with high temperature and low supply, and fast devices
with low temperature and high supply, with the passives at the same extreme as the transistors.
The crossings run each block's shortest bench where those pairings are broken: slow devices cold,
fast devices hot, and passives against transistors. They are run by hand and are not part of CI.

| Corner | Devices (MOS, HBT) | Passives (res, cap) | vdd (V) | vddl (V) | Temperature (C) |
|---|---|---|---|---|---|
| ss_cold | ss, wcs | wcs | 2.375 | 1.14 | -40 |
| ff_hot | ff, bcs | bcs | 2.625 | 1.26 | 125 |
| ss_bcs | ss, wcs | bcs | 2.375 | 1.14 | 125 |
| ff_wcs | ff, bcs | wcs | 2.625 | 1.26 | -40 |

The passive crossings keep the supply and temperature of their transistors' signed-off corner, so
each crossing differs from a signed-off corner in one respect only.

## How they are run

`make crossings` runs `benches/crossings/run.sh`, which calls `signoff sim signoff/crossings.toml
BENCH --corner C --out build/crossings/BENCH.C` once for each bench and crossing, with at most two
ngspice runs at a time, and leaves each run's output in `build/crossings/BENCH.C.log`. The
configuration `signoff/crossings.toml` has the crossings as its only corners, so the locked limits
and `signoff/sentry.toml` are untouched and CI, which runs `signoff run signoff/sentry.toml`, never
sees them. Its rows repeat the specification's rows on these benches with their limits, so that
signoff judges each figure at each crossing.

| Bench | Blocks | What runs |
|---|---|---|
| dco | bias, dco_cell, dco_bank, dco_drivers | `benches/dco.py` through `benches/crossings/ring_speed.py` |
| divider | bias, div23_first, div23 | `benches/divider.py` |
| settle | every block but outbuf, behavioural ring and divider | `benches/settle.py` through `benches/crossings/ring_speed.py` |
| bias, ref_buf, bbpd, cml2cmos, outbuf | the block with the bias cell | the deck under `benches/periphery/` through `benches/crossings/periphery.py` |

The oscillator and settle benches take the ring's speed from the process name, which is wrong at
the crossings, so `ring_speed.py` gives them the speed of each crossing
(doc/notes/crossings-ring-speed.md). The periphery decks carry their own typical model calls and supplies. `periphery.py` drops those,
runs the rest of the deck with signoff's header and netlist for the corner, prints every figure
that the deck prints, and adds its CPU minutes.

## Runs

Every run was on the schematic (no block is drawn). The first `make crossings` ran the oscillator
and settle benches without `ring_speed.py` at ss_cold, ff_hot and ss_bcs, and the oscillator at
ff_wcs already with it. Runs repeated afterwards with the present configuration, one at a time
through the same `signoff sim` command, are marked as reruns. The first runs kept only each
bench's log, and the next corner's run emptied the bench's folder, so some of their figures are
known only from the log. `run.sh` now gives each run a folder of its own.

| Bench | Corner | Form | Result | CPU minutes |
|---|---|---|---|---|
| dco | ss_cold | plain | stopped: band hop 128 ppm from final at the end | about 6 (wall 361 s) |
| dco | ss_cold | rerun | stopped: band hop 133 ppm from final at the end | about 6 (wall 375 s) |
| dco | ff_hot | plain | stopped: run b0_f0 had 2 rising edges | about 6 (wall 371 s) |
| dco | ff_hot | rerun | every row met | 6.21 |
| dco | ss_bcs | plain | every row met | about 7 (wall 430 s) |
| dco | ss_bcs | rerun | every row met | 7.46 |
| dco | ff_wcs | ring_speed | stopped: band hop 91 ppm from final at the end | about 5 (wall 319 s) |
| divider | ss_cold | | divider_ratios met | 3.23 |
| divider | ff_hot | | stopped: "incomplete or empty netlist" | about 2 (wall 64 s, two threads) |
| divider | ff_hot | rerun | stopped in the same way: time step too small in the bias core at 125.4 ns | about 2 (wall 65 s, two threads) |
| divider | ss_bcs | | divider_ratios met | 2.42 |
| divider | ff_wcs | | stopped: operating point failed in two of three decks | about 3 (wall 99 s, two threads) |
| settle | ss_cold | plain | lock_corners missed (16.05 ps) | 4.52 |
| settle | ff_hot | plain | every row met (settle_frequency by hand, see below) | 5.35 |
| settle | ss_bcs | plain | every row met | 4.83 |
| settle | ff_wcs | plain | stopped: ring run b20 had 4 edges | under 0.2 |
| settle | ff_wcs | rerun | every row met | 4.38 |
| bias, ref_buf, bbpd, cml2cmos, outbuf | every crossing | | ran | 0.06 to 1.31 each, 7.0 in all |

CPU minutes are each bench's own `cpu_minutes` figure. A bench that stopped prints none, and its
wall time stands in. With one ngspice thread that is close to its CPU time, and the divider bench,
which runs two, takes up to twice its wall time.

The first `make crossings` took about 58 CPU minutes and 33 minutes of wall time, and the reruns
about 26 CPU minutes more. One pass with the present configuration should take about 60 CPU
minutes, most of it in the oscillator bench (about 6.5 a crossing) and the settle bench (about 5).

## Oscillator

| Figure | Limit | ss_cold | ff_hot | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| band 0, fine 0 (GHz) | at least 3.1 | 3.519 (by hand) | 4.621 | 4.304 | 3.768 (by hand) |
| band 63, fine 255 (GHz) | at most 1.6 | 0.976 (by hand) | 1.361 | 1.332 | 1.000 (by hand) |
| least overlap of adjacent bands (%) | at least 10 | 31.6 (by hand) | 39.9 | 34.9 | 36.7 (by hand) |
| least fine span (coarse steps) | at least 1.2 | 1.43 (by hand) | 1.62 | 1.49 | 1.55 (by hand) |
| peak voltage on a bank lv device (V) | at most 1.32 | | 1.284 | 1.166 | |
| band hop 32 to 31, within 100 ppm (ns) | | fails | 35.4 | 45.5 | fails |
| proportional step, one unit, band 0 / 63 (ppm) | | | 31.1 / 12.3 | 26.9 / 11.0 | |
| supply sensitivity near 3.1 GHz (MHz/V) | | | 9.8 | 15.6 | |
| CPU minutes | 8 (architecture) | about 6 | 6.21 | 7.46 | about 5 |

The ss_bcs column is the rerun's. The first ss_bcs run, made with the process's speed estimate,
had about 41 time steps a cycle at band 0 against about 56 at typical, because its ring runs at
about 1.13 of typical and not at 0.78. Its range and stress figures agree with the rerun's to
within 0.2 %, and its overlap and fine span to within 1.3 %. Its one-unit proportional steps
differ by -9 to +13 % (15.9 against 17.5 ppm at band 32, 14.4 against 12.8 ppm at band 48), so
that figure depends on the time step.
The figures marked by hand come from the saved band sweeps of the ss_cold rerun and the ff_wcs
run, which stopped later at the band hop (doc/notes/crossings-band-hop.md).

## Divider

| Figure | Limit | ss_cold | ff_hot | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| ratios 16 to 31 correct at 3.4 GHz | 16 | 16 | 13 of 13 reached (by hand) | 16 | |
| delay, input edge to divided edge (ps) | | 28.0 | | 29.2 | |
| current at 3.1 GHz, N = 31 (mA) | | 5.10 | | 6.70 | |
| CPU minutes | 4 (architecture) | 3.23 | about 2 | 2.42 | about 3 |

At ff_hot the upper half of the sweep stopped at 125.4 ns, and the ratios were checked by hand on
the saved waveforms. At ff_wcs two of the three decks found no operating point
(doc/notes/crossings-divider-start.md).

## Settling run

| Figure | Limit | ss_cold | ff_hot | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| phase error at the first comparison (ps) | at least 50 | 75.5 | 75.7 | 74.5 | 75.7 |
| largest phase error, last 20 cycles (ps) | at most 15 | 16.05 | 9.98 | 9.61 | 14.32 |
| mean frequency error, last 20 cycles (ppm) | at most 150 | 1.99 | 0.085 | 46.5 | 0.57 |
| detector offset (ps) | under 5 (review) | 5.64 | 0.69 | 2.71 | 3.85 |
| limit cycle, half peak to peak (ps) | | 10.7 | 9.6 | 7.6 | 11.9 |
| reference buffer's delay to the detector (ps) | | 703 | 509 | 790 | 436 |
| preset band and fine code for 3.1 GHz | | 3, 114 | 14, 111 | 13, 13 | 5, 87 |
| CPU minutes | 6 (architecture) | 4.52 | 5.35 | 4.83 | 4.38 (rerun) |

At ff_hot signoff did not judge the mean frequency error, because 0.085 ppm looked to it like a
figure printed without its unit's prefix. The figure is in ppm and meets its row, and the settle
bench in `signoff/crossings.toml` now lists it under `as_printed`. The same can happen in CI,
whose settle bench has no such entry. At ss_bcs the preset fine code sits 13 codes from its rail.

## Periphery

The periphery decks have no rows of their own. Their figures are set against the budgets of the
architecture where it gives one.

| Figure | Budget | ss_cold | ff_hot | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| bias unit current (uA) | | 91.4 | 116.2 | 116.1 | 92.1 |
| bias, CML swing of two units into 1.5 kohm (mV) | | 316 | 336 | 335 | 321 |
| bias current (mA) | 0.4 | 0.414 | 0.521 | 0.525 | 0.413 |
| bias start-up, vddl first (us) | | 2.10 | 1.87 | 2.12 | 1.84 |
| ref_buf swing (mV) | | 301 | 324 | 319 | 307 |
| ref_buf rise and fall, 20 to 80 % (ps) | | 53, 103 | 41, 89 | 67, 164 | 29, 89 |
| ref_buf delay, rising and falling (ps) | | 624, 1737 | 430, 1637 | 712, 2332 | 356, 1143 |
| ref_buf current from vdd (mA) | 0.4 | 0.417 | 0.539 | 0.512 | 0.441 |
| bbpd offset (ps) | | -1.05 | 1.65 | 1.90 | 0.35 |
| bbpd unresolved comparisons of 25 | | 0 | 0 | 0 | 0 |
| bbpd clock to decision, rising (ps) | | 670 | 561 | 685 | 543 |
| bbpd current from vdd (mA), from vddl (uA) | 0.8, 100 | 0.92, 52 | 1.18, 65 | 1.17, 57 | 0.94, 59 |
| cml2cmos delay, rising and falling (ps) | | 603, 560 | 506, 498 | 615, 585 | 490, 481 |
| cml2cmos output pulses, high and low, from 645 ps (ps) | | 602, 684 | 638, 644 | 615, 664 | 636, 651 |
| cml2cmos current from vdd (mA) | 0.3 | 0.294 | 0.365 | 0.359 | 0.302 |
| outbuf swing, each side (mV) | at least 300 | 391 | 437 | 432 | 399 |
| outbuf duty cycle (%) | 45 to 55 | 50.0 | 50.0 | 50.0 | 50.0 |
| outbuf current (mA) | 2.5 | 2.22 | 2.90 | 2.86 | 2.27 |
| CPU minutes, all five decks | | 1.71 | 1.78 | 1.79 | 1.75 |

Every periphery deck ran at every crossing, the detector's deck at ff and 125 C included, where
it had failed its operating point when run by hand with ngspice. The two crossings with bcs
resistors, both at 125 C, give about 26 % more bias current than the two with wcs resistors at
-40 C. The budgets are those of typical, so the currents over budget at ff_hot and ss_bcs are not
misses. The outbuf duty cycle comes from one sample without mismatch and is no figure of the
duty_cycle row.

## Failures

| Block or bench | Corner | What failed | Note |
|---|---|---|---|
| dco bench | ff_hot, and settle bench at ff_wcs | windows and search bands set from the process name | doc/notes/crossings-ring-speed.md |
| dco | ss_cold, ff_wcs | band hop still 128 and 91 ppm off at the end of the run | doc/notes/crossings-band-hop.md |
| settle | ss_cold | lock_corners 16.05 ps with a detector offset of 5.64 ps | doc/notes/crossings-settle-offset.md |
| divider bench | ff_wcs, ff_hot | operating point at ff_wcs, time step in the bias core at ff_hot | doc/notes/crossings-divider-start.md |
