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

Switching the ring noise off leaves 0.70 ps at the detector and 2.8 MHz, and white or flicker
noise alone each gives about 5 ps. With 7 dB less of both the N = 31 run still sits near 4.9 ps,
because the loop keeps returning to the last acquisition gear, whose limit cycle then dominates
(see the note on tracking returns).

## Fix

None yet. The figures must be redone with the measured ring noise once the block measurements
replace the stand-in. If they confirm this, the proportional step must grow with the detector's
jitter or the ring's noise must fall, and the tracking return must be settled.
