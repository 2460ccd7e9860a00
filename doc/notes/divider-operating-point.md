# Divider operating point with the bias cell

## Seen

The first runs of the divider testbench stopped before the transient ("Transient op failed,
timestep too small", with a NaN at the thermal node of the bias core's diode HBT). Which deck
failed changed from run to run of the same netlist, with the start code of the ratio bits, with
the form of the clock source and with the corner. The testbench then tried up to seven starts in
turn (plain, divider rail ramped after the operating point, a hint on the bias lines with gmin
raised, the same with a shunt to ground from every node, and the clock started at the bottom of
its cycle). After self-heating was switched off in the cells, the typical run still needed the
third start for the upper half of the sweep (`divider`, tt, schematic).

Once a single start was used, two further faults showed:

- The testbench's own detector followers still had self-heating on, and every run printed "The
  temperature limiting function received NaN".
- A `.nodeset` on both sides of every latch did not hold. At ff the retimer master came out of
  the operating point balanced (r and rb both at 2.468 V) and the first cell's toggle latch in
  the opposite state to its nodeset. The same operating point with no latch nodesets gave the
  same voltages, so the nodesets had no effect (hand runs of the bench deck's operating point at
  tt and ff, start code 12, schematic).

## Cause

The bias cell alone (with the tap and the detector load, divider removed) does not converge in
ngspice's first Newton pass at tt, ss or ff, so every operating point goes on to gmin stepping. A
nodeset only guides the first iterations of a Newton pass. Gmin stepping starts from a large
conductance on every node, where no latch has loop gain, and by the time gmin is small again the
nodeset no longer acts. Each latch then ends wherever the iterations leave it, including its
metastable point. Nodesets on the bias core's inner nodes let tt converge in the first pass (126
iterations) but not ff, and their values move by up to 0.3 V between corners.

## Fix

Every latch of the divider is given its power-up state by an initial condition on its high
side, at vdd, in the testbench deck. An `.ic` without `uic` is held through the whole operating
point, gmin steps included, and released at t = 0. The low side is left free, so the operating
point differs from a true DC solution only by the few millivolts of base current in the high
side's load. The clock starts at the top of its cycle, so each cell's clock is high and the state
is consistent: every toggle latch and cell output high, every end-of-cycle latch, the retimer and
the divided output low. The bias lines keep the 1 V nodeset that lifts the core out of its
zero-current state. Every rail is at its corner voltage from the start, with no ramp, hint,
shunt or retry.

The testbench's detector followers now match the sampler's own (one tail unit each, `selft=0`,
`dtemp=1`), which removed the NaN messages. Together with the new start this moved the delay from
26.04 to 25.99 ps at tt, 35.26 to 35.20 ps at ss and 19.78 to 19.72 ps at ff, and the current by
0.01 mA at each corner (`divider`, schematic, before and after).

The operating point was run for every start code (0 to 15) at tt, ss and ff with the testbench
deck (hand runs, schematic). All 48 converged to the set state in 1.1 to 2.6 s of CPU. At tt and
ff ngspice reports that dynamic gmin stepping failed and completes with true gmin stepping. At ss
dynamic gmin stepping completes. With the set state the first divided edge follows the 14th
input edge and every period from there is whole, in both sweep runs and the delay run at tt, ss
and ff (`divider`, schematic), so every check opens at the first divided edge.
