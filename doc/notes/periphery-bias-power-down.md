# Bias cell drew 1 mA when disabled

## Seen

With en low the bias cell drew about 1 mA from vdd, and pg_vbe sat at 0.44 V instead
of vdd.

## Cause

The power-down device on the vbe generator pulled the emitter node b3 to vss. The gate
of xm3 (node c3) was left high, so xm3 stayed fully on and conducted from xmoff2,
which pulls pg_vbe up, through b3 to ground.

## Fix

The power-down device now pulls c3, the gate of xm3, to vss. With en low the cell draws
under 1 uA at every corner.
