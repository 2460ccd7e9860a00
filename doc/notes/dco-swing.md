# Ring swing with 250 ohm loads

## Observed

With 250 ohm rppd loads and 1.2 mA tails the ring nodes swung only about 170 mV single-ended (2.26 to 2.43 V at typical), whatever the node capacitance between 100 and 800 fF. The output taps still switched, but the ring was below the 250 mV floor of the cell.

## Cause

In a three-stage ring a node never settles before the next stage turns round, and the npn13G2 with one emitter carries 1.2 mA with about 20 ohm of effective emitter degeneration, so the pair is never driven hard. The amplitude settles well short of the full 300 mV of I times R.

## Fix

The loads were raised to 400 ohm (rppd w=4u l=5.9u). The ring now swings 2.13 to 2.40 V (about 270 mV). The frequency for a given node capacitance fell by the same ratio, so the node capacitance budget was scaled down to about 190 fF at band 0 and 700 fF at band 63, and a fixed 102 fF cmim per node sets band 0.
