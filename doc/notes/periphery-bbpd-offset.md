# Sampler offset of 26 ps

## Seen

The first bbpd called the divided clock late only when its edge came 25 to 33 ps after the
reference edge, measured as differential crossings at the detector's inputs. The settling
run locked about that offset, and its largest phase error exceeded the specification's
15 ps.

## Cause

The master latch had 3 kohm loads on one 100 uA unit. With about 15 fF on each output it
followed the reference with a time constant near 45 ps, while the clock followers switch
the latch to hold within a few picoseconds of the divided clock's crossing. The master
therefore held the state that the reference had about 25 ps earlier.

## Fix

The master now runs on four units into 750 ohm, which keeps the 300 mV swing and cuts the
time constant to about 11 ps. The slave keeps one unit, since it has half a divided period
to settle. The offset is now 1.5 to 7.9 ps over the corners that ran, and the divided clock
may lead the reference by that much and still be called late. A master of three units into
1 kohm gave 0.3 ps at the typical corner, but that run stopped at 163 ns with a time step
error in the stand-in divider stage, so it needs a clean run at every corner before it can
replace the present master.

## Clock and data paths balanced

With every HBT at `selft=0` and the bias cell's NMOS start-up sensors, the detector's deck
(`benches/periphery/bbpd.sp`, run by hand on the schematic, 2 ps steps) gave offsets of 4.4 ps at tt, 7.9 ps at ss
and 1.5 ps at ff, and the whole transistor loop settled with the divided clock about 5 ps early.
The clock reaches the latches through the emitter followers, while the reference went straight
to the master's bases. Weaker followers made the offset larger (8.4 ps with 70 % of the follower
current, 12.3 ps with half), and a capacitor on the reference inputs only delayed the measured
crossing with it. A 500 ohm rppd in series with each base of the master's data pair delays the
reference inside the detector instead. The offset is now 0.5 ps at tt, 4.0 ps at ss and -0.4 ps
at ff, with every comparison of the sweep resolved and no change in current. 750 ohm gave
-1.55 ps at tt.
