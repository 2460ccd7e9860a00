# Saturated start-up devices in the bias cell

## Seen

In normal operation the bias cell's start-up sensors xqs1 and xqs2 were npn13G2 devices whose
collectors sat near 10 mV, with the base-collector junction forward biased by about 0.72 V at
typical. This was found from an operating point of the settling testbench. An HBT in deep
saturation stores charge, is outside the model's fitted range, and was one of the devices named
when time steps collapsed.

## Cause

The sensor's job is to sink the 1 uA kick current once the core runs. An HBT driven from a full
Vbe against a 1 uA load can only saturate.

## Fix

Each sensor is an hv NMOS (10 um by 1 um) with its gate on the core's Vbe node. It sinks the kick
current as soon as the core runs and rests in triode, where it stores no junction charge. The bias
cell's deck (`benches/periphery/bias.sp`, run by hand with ngspice) was run with the old and the
new sensor at five conditions. Both ramp orders start, enable and power-down work, and the unit
current moves by at most 0.3 %.

| Condition | Unit current, HBT sensor (uA) | Unit current, NMOS sensor (uA) | Start after the supply ramp (us) | Start after enable (us) |
|---|---|---|---|---|
| tt, 2.5 V, 27 C | 102.98 | 102.84 | 1.96 | 0.59 |
| ss, 2.375 V, 125 C | 95.13 | 94.88 | 2.25 | 0.92 |
| ff, 2.625 V, -40 C | 112.51 | 112.45 | 1.70 | 0.39 |
| ss devices, typical passives, 2.375 V, -40 C | 100.62 | 100.52 | 2.03 | 0.63 |
| ff devices, typical passives, 2.375 V, 125 C | 103.84 | 103.71 | 2.06 | 0.70 |

The start times are for the NMOS sensor. With the cell disabled, the unit current is under
0.01 uA at every condition.
