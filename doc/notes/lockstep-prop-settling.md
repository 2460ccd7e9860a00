# Weak proportional step at the fast corner

## Seen

In the lockstep bench the late run's ring must run faster than the early run's in every cycle,
by the proportional step and, later, by the integral. At tt and ss the difference is there from
the first divided period. At ff it is small, and its sign turned in four of the ten cycles of the
final run, so the bench counted eight corrections against the decision (four cycles in each run).

| Divided period from the start | 1 | 2 | 3 | 4 | 6 | 8 | 10 | 12 |
|---|---|---|---|---|---|---|---|---|
| tt (band 8, fine 127), late minus early (ppm) | 18.9 | 15.8 | 17.2 | 24.2 | 25.9 | 20.6 | 20.0 | 19.6 |
| ss (band 0, fine 168) | 22.6 | 25.9 | 28.9 | 84.0 | 30.3 | 33.6 | 30.0 | 31.7 |
| ff (band 17, fine 172), earlier run | 1.7 | 5.5 | 7.0 | 12.1 | 16.1 | 11.1 | 17.0 | 19.2 |
| ff (band 17, fine 173), final run | 6.9 | 5.1 | 3.9 | -0.3 | 3.0 | 4.5 | -3.1 | 3.9 |

Period 5 (and 4 at ss) holds a fine code dithered by the sigma-delta in one run, which the table
leaves out. The tracking integral moves the two runs apart by well under 1 ppm a cycle. The step
that the bench measures before the first code move was 8.8 ppm at ff in both runs, against
22.4 ppm for one unit on the ring deck at the fitted codes. (Lockstep bench, schematic. The ff run
at fine 172 came from an earlier revision that solved the seeding operating point at a gmin of
1e-12 S; the other rows come from the final revision.)

## Cause

Not traced. The proportional unit is a MOS capacitance whose gate sits on an attenuating node
biased through a long rhigh resistor, and the decision switches its source and drain. At -40 C
and the fast corner's threshold the device may stay in depletion in both states, leaving a small
change, and a time constant of several reference periods on the gate node would explain the slow
rise at fine 172. The node's voltage was not saved in these runs.

## Fix

The proportional divider's shunt capacitor was cut from 1.9 um to 1.14 um sides and the unit
raised about three times, with segments of two and three units, for the tracking bandwidth (see
the note on the proportional step). The smaller shunt also shortens the divider node's time
constant. In the clean-clone CI run of the revision "README and pending: figures of the clean-clone
CI run, the model fault listed until its row passes" (lockstep bench, schematic) the ff run made no
correction against its decision, and the step of one decision was 179.5 ppm against the model's
191.1 ppm (6.1 %). The cause of the former weak step was not traced further.
