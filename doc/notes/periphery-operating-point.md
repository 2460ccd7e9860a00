# Operating point failed in block testbenches with the bias cell

## Seen

Testbenches that start from DC supplies with the bias cell in them failed the operating
point ("Transient op failed, timestep too small", gmin and source stepping both failed).
This happened in three of ten mismatch samples of the outbuf testbench at the fast corner
and in the bbpd testbench at the slow process and -40 C. The bias cell alone always
converged.

## Cause

The combination of the bias core, the start-up loops and high-gain stages is hard for
Newton iteration from a zero start. In the outbuf testbench a differential input that was
exactly balanced at time zero made it worse.

## Fix

The periphery testbenches set rshunt=1e9 in their options, which adds 1 Gohm from every
node to ground and a negligible load. The outbuf testbench starts its input sine a quarter
period in, so the input pair is not balanced at time zero. Other testbenches that contain
the bias cell and start from DC supplies are likely to need the same option.

The bias testbench itself starts from zero supplies and does not set rshunt. With
rshunt=1e9 its transient stopped at the fast process and 125 C with "timestep too small"
in a start-up sense HBT, which sits in deep saturation while the core runs.

The bbpd testbench still fails its operating point at the fast process and 125 C, with
the master latch at four units. Raising gmin to 1e-10 S, setting nodesets on the four bias
lines and on the bias core's internal nodes, and turning off the self-heating of the bias
core's HBTs did not help. That case is open. Starting the testbench from ramped supplies,
as the bias testbench does, avoids the zero-start operating point and is the next step.
