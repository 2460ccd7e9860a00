# Oscillator drift after the rail ramp in the loop testbench

## Seen

The first whole-loop run released the logic at 1 ns and compared from 12 ns. The ring ran at
3.157 GHz between 2 and 10 ns against 3.094 GHz at the end, the first comparison found the
divided clock 482 ps early instead of 80 ps late, and the loop slewed through zero at cycle 34
and ended 624 ps late and 2,292 ppm slow (run of the `loop` bench at tt, schematic).

## Cause

The ring's rail rises from 0 V after the operating point (see the note on the loop's operating
point), and the step couples through every bank cmim into the off drains and the fine DAC's
node. Those nodes are held by resistors of about 100 kohm, so they settle with time constants of
tens of nanoseconds and pull the frequency while they do. The logic acted during that time, so
the short phase run no longer predicted the divided clock's phase either.

The phase run of the second loop bench, with the logic in reset, shows the drift alone. Over
successive divided periods the ring fell from 6,700 ppm above 3.1 GHz at 30 ns to 370 ppm below
it at 120 ns, by 320 ppm a period at the end, which is a time constant of about 55 ns. A switched
bit's drain recharges through the same resistor after a band hop in a real acquisition, so
this is a fault of the bank as well as of the testbench.

## Fix

The logic stays in reset, holding the preset codes, until the first comparison at 120 ns, when
the bank has settled. A phase run in reset then predicts the first divided edge, the reference is
placed 80 ps ahead of it, and the reset is released 1.5 reference periods earlier, so the
synchroniser lets the logic act from the first comparison.

The bank's recharge itself is not mended yet. Bias resistors near 10 kohm would settle the off
drains and the fine DAC's node ten times faster, at a small cost in the off-state Q, and stand
on the pending list.
