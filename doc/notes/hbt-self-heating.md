# HBT self-heating in ngspice

## Seen

Most logs of the loop, settling and divider testbenches reported "The temperature limiting
function received NaN", and several stopped with a collapsed time step or found no operating
point. The kit's npn13G2 is a VBIC model with a thermal node (rth about 11 kK/W for one emitter),
and that node turns NaN in these runs.

## Cause

The thermal node's limiting in ngspice, not the circuit. The same decks do not print the message
with self-heating switched off.

## Fix

Every npn13G2 instance carries `selft=0`, which removes the thermal network, and `dtemp` set to
its static rise, so the static temperature is kept. The rise is the thermal node's voltage in an
operating point with self-heating on at the typical corner. Switching pairs sit at their balanced
point there, so each device carries half its tail current, which is its mean in operation. The
largest values are 9.5 K for the output buffer's pair, 6 K for the ring's pairs and 3.5 K for the
output buffer's followers. Divider cells 2 to 4 scale their values with their tail currents.

A spot check of that operating point (ring, taps, output buffer and bias, divider unpowered) gave
6.0 K for a ring pair device, 2.1 K for the output tap, 9.3 K for the output pair and 3.5 K for
its follower. The divider tap read 5.9 K there only because the unpowered divider loads it.

Not done yet: the same operating point at the slow and fast corners, and a table of how far the
bias currents and swings move between the two ways of modelling the rise. These stand on the
pending list.

Self-heating was not the only cause of stalls. The settling run still stopped at 182.56 ns at
typical with `selft=0` (see the note on the settling run's time step).
