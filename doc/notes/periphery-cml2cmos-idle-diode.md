# CML-to-CMOS converter was too slow for short pulses

## Seen

The first converter had its input pair feed two hv PMOS diodes, folded the two currents
to ground and drove a cross-coupled lv PMOS latch on vddl. It swallowed the 645 ps low
pulse of the divided clock at the typical corner, and its delay was about 600 ps.

## Cause

The PMOS diode of the side that carried no current drifted toward vdd minus a threshold,
and took about 200 ps to come back when that side turned on. The latch then needed the
full sink current to overcome its own pull-up before it could flip.

## Fix

A bleed sink of a fifth of the tail current keeps each diode conducting. The latch is
replaced by a current comparison on vddl, where one folded current is mirrored by an lv
PMOS pair against the other. Both 645 ps pulses now pass at every corner, with widths
within 45 ps of the input.
