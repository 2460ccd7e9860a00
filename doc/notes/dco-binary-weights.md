# Coarse bank weights and the off-state drain load

## Observed

With cmim capacitors in exact binary ratio from 9 fF, bands 31 and 32 did not overlap at typical. Band 31 at fine 255 ran at 1.969 GHz while band 32 at fine 0 ran at 1.957 GHz, so the step at the MSB was 65 MHz against a fine span of 53 MHz.

## Cause

An off switch leaves its cmim in series with the drain junction and the bias resistor, and the rhigh resistor alone adds 2 to 3 fF of distributed capacitance. The off-state capacitance is therefore not proportional to the bit weight (2.2 fF for bit 0, 17.8 fF for bit 5 at 1 GHz), and the effective step of bit 0 was 6.8 fF against 270 fF for bit 5, about 40 times instead of 32.

## Fix

Each cmim is sized so that its on-state minus its off-state capacitance is 8.3 fF times the bit weight, using the drain load extracted from an AC run of the bank at 2 GHz (2.5, 2.8, 3.9, 6.1, 10.2 and 17.4 fF for bits 0 to 5). Only bits 0 and 1 changed much (sides 2.57 and 3.51 um). The step at band 31 to 32 is now 31 MHz against a fine span of 55 MHz. The corners scale the cmim by 10 % and the junction not at all, so the weighting moves slightly with the corner, which the fine span of about 1.5 steps covers.
