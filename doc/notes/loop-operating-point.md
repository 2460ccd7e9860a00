# Operating point of the whole loop

## Seen

The loop testbench's operating point failed with every block powered from one 2.5 V rail. Gmin
and source stepping failed, then the transient fallback stopped with a NaN at an HBT's thermal
node. Nodesets on the bias lines, a larger gmin, a shunt on every node and an `.ic` on every
divider latch each left it failing, at about 5 CPU minutes an attempt.

## Cause

The divider's latches and the ring each have a metastable point, and Newton iterations from a
zero guess stall between the stable states. With the divider unpowered and everything else
powered, a plain operating point converged in 12 s. With only the divider's rail held low, the
first time point failed instead, because the powered taps forward-bias the unpowered divider's
follower collectors.

## Fix

The ring and the divider share their own 2.5 V pin, `vdd_osc`, at the analog top. The loop
testbench holds `vdd_osc` at 0 for the operating point and ramps it to vdd in 0.5 ns, then a
40 ps current kick starts the ring. The bias cell and the other blocks start from their
operating point, and the codes and the phase are set at the start of the run.
