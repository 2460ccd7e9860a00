# Bias start-up device held the core in a wrong state

## Seen

With start-up devices of w=1u l=1u, the operating point of the bias cell at the slow
corner and -40 C had the unit current at 279 uA instead of about 91 uA. Node c3 sat at
vdd, b3 at 0.19 V and kick_vbe stayed high.

## Cause

The start-up device sank more current from pg_vbe than the core needed. That current
flowed through xmp3 into the start-up device instead of through xm3, so b3 stayed low,
the sensing transistor xqs2 stayed off and kick_vbe stayed high. The wrong state was
self-consistent.

## Fix

Both start-up devices are now w=0.5u l=20u, so they sink at most a few microamperes.
Once the core runs, its current exceeds the start-up current and the kick node falls.
The bias testbench now reaches the correct state at all five corner and temperature
combinations, with either supply ramped first.
