# The divider fault stopped its own bench at the slow corner

## Seen

The clean-clone CI run of revision 0951957 failed on one check: the fault div23_reset_open, whose
patch put the base of the later cells' reset device on a net that nothing drives, was not caught.
With the patch applied, the divider bench found no operating point at ss ("Transient op failed,
timestep too small"), so the row divider_ratios had no value there, and the fault check needs the
row to go from pass to fail at every corner. At tt the patched bench had printed 0 ratios.

## Cause

A floating base leaves a node that Newton cannot pin down, and whether the operating point is found
then depends on the corner. The slip was one that no circuit would survive in a simulator, not one
that miscounts.

## Fix

The fault is now div23_reset_on_sb: the reset device's collector sits on sb, the swallow latch's
other output, so a cell with its ratio bit clear is held swallowing. Every node stays driven. The
divider bench also counts every ratio of a sweep as wrong when the first divided edge is not where
its plan puts it, since no window can be judged then, where it used to stop with an error. With the
patch applied, `signoff sim signoff/sentry.toml divider` printed 0 correct ratios at tt, ss and ff,
and the clean-clone run of revision 7b3d215 caught the fault.
