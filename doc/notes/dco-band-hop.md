# Settling after a band hop

## Observed

The `dco` testbench hops from band 32 to band 31 at fine code 128 inside one run, as the logic would (80 ps code edges through the 1k of the logic's output, 4 ns after the start), and prints band_settle_ns: the time from the code change to the last time the running frequency over 8 cycles is more than 100 ppm from its final value. The final value comes from an exponential fitted to the running frequency from 25 ns after the hop to the end of the run, 115 ns after the hop.

| Corner | band_settle_ns | Tail time constant | Run |
|---|---|---|---|
| tt | 75 | 28 ns | `signoff sim signoff/sentry.toml dco --corner tt`, schematic (tail time constant from a 300 ns hand run of the testbench before its followers had selft=0) |
| ss | 88 | 31 ns (same hand run) | `signoff sim signoff/sentry.toml dco --corner ss`, schematic |
| ff | 62 | | `signoff sim signoff/sentry.toml dco --corner ff`, schematic |

At typical the ring ran 900 ppm below its final value 10 ns after the hop, 430 ppm at 40 ns and 100 ppm at about 75 ns. The 31 to 32 step is the smallest coarse step at every corner (0.6 % against about 2 % for its neighbours), so the 100 ppm figure is one sixtieth of the hop.

## Cause

The hop turns the bit 5 switch off and bits 0 to 4 on. The bit 5 drain then recharges through its 100 kohm bias resistor with a time constant of about 29 ns, as found for the supply ramps. With five bits on, each of their 100k drain resistors pulls the bank's bias_mid line to ground, so bias_mid and the off bit 5 drain settle near 0.12 V at typical (0.11 V at slow) rather than near vddl/2.

## Fix

None in the bank, which the testbench does not change. Bias resistors near 10 kohm, already proposed after the loop testbench's drift, would shorten the settling about ten times. The same recharge is why the testbench does not step codes inside its sweep runs.
