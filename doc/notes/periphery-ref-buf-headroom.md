# Reference buffer pair had no headroom from 1.2 V gates

## Seen

With the hv input pair driven directly by vddl CMOS levels, the tail node sat at 0.23 V
at the typical corner, and the swing was 255 mV instead of 300 mV.

## Cause

A wide hv NMOS pair still needs about 0.97 V of gate-source voltage at 400 uA, so from a
1.2 V gate the tail is left with about 0.23 V, and less at 1.14 V. The tail device then
runs in triode and delivers less than its four units.

## Fix

The input is shifted to vdd levels by a cross-coupled hv level shifter, and both pair
gates are taken from the fast falling edge of its output, one through an hv inverter and
one through a pass gate that matches the inverter delay. The tail now sits above 1 V and
the swing is 305 to 325 mV at every corner.
