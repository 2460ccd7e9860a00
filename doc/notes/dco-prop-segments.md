# Proportional step across the bands

## Observed

One proportional unit moves the frequency by 23.9 ppm at band 0 and by 11.5 ppm at band 63 at the typical corner, and two and three units give two and three times that to within 4 %. A 30 ppm step cannot be held within plus or minus 25 % with the mapping that the segments were meant for (one unit at the top bands, two in the middle, three at the bottom).

| Band | 1 unit | 2 units | 3 units |
|---|---|---|---|
| 0 | 23.9 | 46.7 | 73.2 |
| 16 | 19.6 | 38.6 | 58.7 |
| 32 | 15.3 | 30.1 | 45.2 |
| 48 | 12.1 | 23.8 | 35.6 |
| 63 | 11.5 | 22.7 | 33.9 |

## Cause

The unit capacitance is fixed while the node capacitance grows about 3.7 times from band 0 to band 63. A window of plus or minus 25 % spans a ratio of 1.67, so it can never bridge the change from one unit to two (a ratio of 2). With two and three units only (a ratio of 1.5) it covers a unit that varies up to 2.5 times, and the unit varies 2.1 times.

## Fix

The segments are used as two and three units. With prop_seg1 alone for bands 0 to 27 and both segments for bands 28 to 63 the step stays between 33 and 48 ppm at typical, which is 41 ppm within plus or minus 19 %. Centring this on 30 ppm needs a unit about 27 % smaller, for example a larger shunt cmim on the proportional node. That change has not been made or simulated.

## Measurement spread

Each proportional step is the difference of two short runs from their own operating points, and it carries about 1 ppm of spread from the start-up of each run. At typical, 40 ns runs of band 63 gave 10.6 to 10.8 ppm for one unit over windows from 5 ns on, and band 48 gave 12.5 to 14.0 ppm, against 12.1 and 13.8 ppm from the `dco` testbench's 3.5-cycle window (`signoff sim signoff/sentry.toml dco --corner tt`, schematic) and 10.8 and 12.7 ppm from its earlier windows. The table above carries the same spread. A step at the low bands is therefore known to about 10 %, which is finer than the plus or minus 25 % it must hold.
