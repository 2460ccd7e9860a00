# Slow proportional step at the fast corner

## Seen

In the lockstep bench at ff, the frequency difference between the late and the early run grew
over the ten cycles instead of appearing at once. At tt and ss it is there from the first
divided period.

| Divided period from the start (lockstep bench, schematic) | 1 | 2 | 3 | 4 | 6 | 8 | 10 | 12 |
|---|---|---|---|---|---|---|---|---|
| ff, late minus early (ppm) | 1.7 | 5.5 | 7.0 | 12.1 | 16.1 | 11.1 | 17.0 | 19.2 |
| ss, late minus early (ppm) | 23.0 | 25.9 | 29.0 | 84.0 | 30.5 | 33.7 | 28.0 | 31.9 |

Period 5 at ff and periods 4 and 5 at ss hold a fine code dithered by the sigma-delta in one run.
The tracking integral moves the two runs apart by well under 1 ppm a cycle, so it does not explain
the rise at ff. The prop step that the bench measures before the first code move is therefore
8.8 ppm at ff against 22.4 ppm for one unit on the ring bench at the same codes (band 17).

## Cause

Not traced. The proportional unit is a MOS capacitance whose gate sits on an attenuating node
biased through a long rhigh resistor, and the detector switches its source and drain. A time
constant of several reference periods at -40 C on that gate node would give this rise. The
node's voltage was not saved in these runs.

## Fix

None yet. The proportional path must act within the cycle of its decision, so this stands
against the architecture's direct path. A step fitted from a ring run that holds the proportional
input for many periods overstates the step of one decision at ff.
