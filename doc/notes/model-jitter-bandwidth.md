# Tracking bandwidth collapses with the ring's noise

## Seen

The model bench at tt (`signoff sim signoff/sentry.toml model --corner tt`, block figures from the
stand-in table `tests/cases/model_blocks_standin.json`, schematic) gives a tracking bandwidth of
0.68 to 0.76 MHz for N = 16 to 22 and 0.33 to 0.34 MHz for N = 23 to 31, against 2 to 4.5 MHz. The
detector sees 3.4 to 5.1 ps rms, and the integrated output jitter is 3.5 to 5.1 ps. The loop spends
most of each run in the last acquisition gear, returned from tracking.

The stand-in's ring noise is an assumption, not a measurement: a figure of merit of -150 dBc/Hz at
12 mW (-90.2 dBc/Hz at 1 MHz from 3.1 GHz), which the Jitter budget calls the worst acceptable, with
a flicker corner of 200 kHz. It gives 1.0 ps of free-running timing error a reference period.

## Cause

The bang-bang gain is sqrt(2/pi)/sigma and the proportional path moves the divided edge by half of
its step either way, about 0.13 ps at 26 ppm. The share of the phase error removed a cycle is then
g = 0.8 x 0.13 ps / sigma. A first-order loop with white frequency noise of 1.0 ps a period holds
sigma^2 = (1.0 ps)^2 / (g (2 - g)), so sigma and g must agree. Their joint solution
(`model.linear.operating_point`) is sigma = 4.9 ps and g = 0.021, 0.34 MHz at N = 31, which the
noise-driven run through the RTL reproduces (5.1 ps, 0.33 MHz). The architecture's 3 MHz assumed
1 to 1.4 ps at the detector; with a 0.3 ps step that needs a ring whose free-running error is about
0.4 ps a period (near -98 dBc/Hz at 1 MHz from 3.1 GHz, a figure of merit near -157 dBc/Hz).

Hand runs of the same N = 31 case at tt (`model.runs.case` from the preset codes, seed 31) give:

| ring noise against the stand-in | proportional unit | detector (ps) | bandwidth (MHz) | jitter (ps) |
|---|---|---|---|---|
| as assumed | as measured, 26 ppm | 5.1 | 0.33 | 5.0 |
| 10 dB lower | as measured | 4.0 | 0.38 | 4.2 |
| 15 dB lower | as measured | 1.3 | 1.18 | 0.95 |
| off (detector, divider and reference noise kept off too) | as measured | 0.70 | 2.8 | 0.70 |
| as assumed | doubled, 52 ppm | 4.8 | 0.70 | 4.7 |
| 10 dB lower | doubled | 1.4 | 2.2 | 1.3 |
| 15 dB lower | doubled | 1.0 | 3.7 | 0.82 |

Between the assumed level and 10 dB below it the loop keeps returning to the last acquisition
gear, whose limit cycle then sets the detector's jitter (see the note on tracking returns). Even a
ring 15 dB quieter than the stand-in leaves 1.2 MHz, because the architecture's 3 MHz took the
whole proportional step as the correction either way, while the capacitor switched in by one
decision and out by the other corrects by half of it about the mean.

## Fix

None yet. The figures must be redone with the measured ring noise once the block measurements
replace the stand-in. If they confirm this, the proportional step must about double at a quiet
ring, or grow further as the ring's noise rises, and the tracking return must be settled.

## Larger proportional step

With the block figures measured on the schematic, the ring's noise is about -86.5 dBc/Hz at
1 MHz from 3.1 GHz, and the model bench at tt gave 0.20 to 0.44 MHz for N = 16 to 31 with the
former step (22 ppm at N = 31). The bank's unit was then raised about three times and the segments changed to two and
three units, giving 2, 3 or 5 units from the band (see the note on the proportional step for the
tracking bandwidth). The model bench at tt (`signoff sim signoff/sentry.toml model --corner tt
--schematic`, blocks measured on the schematic, 4.3 CPU minutes) then gave:

| N | Band | Step in the fitted ring (ppm) | Bandwidth (MHz) | Detector (ps) | Jitter (ps) |
|---|---|---|---|---|---|
| 16 | 40 | 121 | 2.23 | 3.68 | 3.76 |
| 17 | 37 | 125 | 2.34 | 3.60 | 3.70 |
| 18 | 33 | 130 | 2.44 | 3.60 | 3.53 |
| 19 | 30 | 134 | 2.60 | 3.52 | 3.52 |
| 20 | 28 | 138 | 2.55 | 3.62 | 3.81 |
| 21 | 25 | 143 | 2.67 | 3.62 | 3.55 |
| 22 | 23 | 147 | 2.73 | 3.61 | 3.66 |
| 23 | 21 | 151 | 2.79 | 3.59 | 3.49 |
| 24 | 19 | 155 | 2.82 | 3.71 | 3.80 |
| 25 | 17 | 160 | 3.22 | 3.39 | 3.36 |
| 26 | 15 | 165 | 3.24 | 3.48 | 3.21 |
| 27 | 14 | 168 | 3.01 | 3.70 | 3.87 |
| 28 | 12 | 174 | 3.54 | 3.36 | 3.48 |
| 29 | 11 | 177 | 3.85 | 3.19 | 3.18 |
| 30 | 9 | 183 | 3.86 | 3.27 | 3.07 |
| 31 | 8 | 187 | 4.09 | 3.19 | 2.94 |

Every N lies within 2 to 4.5 MHz and the integrated jitter is 2.9 to 3.9 ps. An earlier mapping
with two units on bands 8 to 15 gave 111 to 126 ppm there and 1.56 to 1.80 MHz for N = 26 to 31,
with 4.2 to 5.0 ps, since the ring's timing error a reference period grows with N and the
higher ratios need the larger step. The slow and fast corners have not been run with the new
bank.
