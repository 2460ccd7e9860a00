# Logic codes missing after reset in co-simulation

## Seen

In the first behavioural loop run the co-simulated logic drove band 0 and fine 0 until the first
reference edge at 2.15 ns, although rst_n was low from time 0. The ring ran near 4.3 GHz for that
time and the loop started 522 ps early instead of 60 ps late.

## Cause

Verilator is two-state and starts every variable at 0. The registers are reset by the output of
the reset synchroniser, which therefore starts low and never falls, so no asynchronous reset edge
reaches them. They took their reset values only at the first rising edge of the reference, when
the clocked branch saw the reset still low. d_cosim also evaluates the model only when an input
changes, so nothing is computed at the operating point.

## Fix

The co-simulation library is built with `--x-initial-edge`, so the first evaluation at time 0
treats the start values as edges. The reset values now reach the outputs 140 ps after time 0
(100 ps d_cosim delay and half of the 80 ps output edge). The codes are still 0 at the operating
point itself. The behavioural ring is therefore held at its nominal frequency until 0.3 ns, and a
transistor bench must allow for the bank switching from code 0 to the presets in the first 0.2 ns.
