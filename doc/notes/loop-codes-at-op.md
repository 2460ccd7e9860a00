# Codes at the loop's operating point

## Seen

With the logic in reset from t = 0, the ring still ran 4,500 to 5,700 ppm fast at band 10 fine 76
over the first 20 ns of the loop testbench, and drifted towards its final frequency with a time
constant near 38 ns (phase run of the loop bench at tt, schematic).

## Cause

`d_cosim` drives every output at zero through the operating point and only gives the reset values
about 0.2 ns into the transient. The bank therefore found its operating point at band 0 fine 0, and
its off drains and fine DAC node, held by about 100 kohm, recharged after the presets arrived. The
off drains' bias line also moves with the coarse code: each on switch pulls its 100 kohm resistor
to ground, so two on bits put the line at 0.23 V in place of vddl/2.

## Fix

The co-simulated top sends the ratio and codes as their difference from the reset values
(parameter CODES_FROM_RESET), and the testbench's bridge for every bit whose reset value is 1
has its levels swapped. The zero outputs at the operating point then stand for exactly the reset
codes, and the phase run's divided period matches the main run's first periods (preset error
-4,403 ppm against -4,555 ppm over the first four cycles at band 8 fine 150, in a four-cycle
run of the loop bench at tt, schematic).
The bias line's dependence on the code stays a fault of the bank (see bank settling on the
pending list).
