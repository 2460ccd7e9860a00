# Loop settles about the detector's offset, not about zero

## Seen

In the settling run at the typical corner (behavioural ring and divider fitted at the corner,
transistor ref_buf and bbpd with the bias cell, co-simulated logic in the last acquisition gear,
schematic, 6.45 ps time step), the phase error at the detector's inputs fell from 74.6 ps to
7.7 ps within 12 cycles and then climbed back. For the rest of the run it stayed between 17 and
38 ps, a limit cycle of about plus or minus 10 ps around 27 ps, and it never crossed zero again.
The largest error over the last 20 cycles was 37.4 ps against the specification's 15 ps, while
the mean output frequency was within 6 ppm of 3.1 GHz. The bbpd's master latch then ran one
100 uA unit into 3 kohm.

## Cause

The bbpd called the divided clock late only when its edge came more than about 26 ps after the
reference edge, both taken as differential crossings at the detector's inputs. In that run every
comparison with more than 29 ps was called late and every one with less than 25.7 ps was called
early. With an estimated 15 fF on each output, the master latch followed the reference with a
time constant near 45 ps, while the clock followers switch the latch to hold within a few
picoseconds of the divided clock's crossing. The master therefore held the state that the
reference had about 25 ps before the divided edge, and the loop locked where that earlier
instant met the reference edge.

## Fix

The loop itself settles, so nothing changes in the logic or in the testbench. The detector's
offset must come down to a few picoseconds, and the master latch has since been changed to
four units into 750 ohm, which keeps the 300 mV swing and cuts its time constant to near 11 ps.
The testbench prints the offset that it finds (`detector_offset_ps`) and the limit cycle about it
(`final_spread_ps`) beside the figures that the specification judges. The offset is the phase
error at which the decisions of the 100 comparisons of the settling run turn, so it is resolved to
the spacing of the errors near the turn, about 1 ps.

## Measured with the present detector

Settling bench (`signoff sim signoff/sentry.toml settle --corner C`), schematic, four-unit master
into 750 ohm. Every offset is within the 5 ps that the loop allows.

| Corner | Offset (ps) | Limit cycle, half peak to peak (ps) |
|---|---|---|
| tt | -0.40 | 9.99 |
| ss | -2.53 | 10.22 |
| ff | 0.83 | 8.32 |

With the 500 ohm base resistors in front of the master's data pair (see the note on the sampler
offset), the same bench gave 3.00 ps at tt, 2.60 ps at ss and 3.19 ps at ff, and largest errors
of 12.3, 14.1 and 10.0 ps. The resistors were sized with the detector's own deck, whose divided
clock comes from a CML stage, and in the whole transistor loop the limit cycle moved from about
5 ps to about 1.5 ps from zero. The offset therefore depends on the shape of the divided edge, and
the settling run's behavioural divided clock does not reproduce the divider's edge.
