# Divider bench stops at ff_wcs and ff_hot

## Seen

The divider bench (`signoff sim signoff/crossings.toml divider --corner C`, schematic) ran every
ratio correctly at ss_cold and ss_bcs, and stopped at the two fast crossings.

At ff_wcs (ff devices, 2.625 V and 1.26 V, -40 C, wcs passives) it stopped with "Transient op
failed, timestep too small". Two of its three decks (the lower half of the sweep, which starts at
code 0, and the delay run at N = 31) failed their operating point. Dynamic and true gmin stepping
and source stepping all failed, with a singular matrix at the bias core's node xbias.pg_ptat. The
upper half of the sweep, which starts at code 12, converged through true gmin stepping.

At ff_hot (ff devices, 2.625 V and 1.26 V, 125 C, bcs passives) every operating point converged,
but the upper half of the sweep stopped at 125.4 ns of its 192.9 ns with "Timestep too small"
at the bias core's HBT xbias.xq1. The bench then reported the log's last line, "incomplete or
empty netlist", which hides the cause. A second run stopped in the same way. Its saved waveforms
were checked by hand with the bench's own functions (`plan`, `edges` and `correct` of
`benches/divider.py`): the first divided edge came after input edge 14 in both halves, and 13
ratios divided correctly, every one whose window closed before the stop. Ratios 24, 25 and 27
were not reached.

## Cause

The bias core has no operating point that Newton finds without gmin stepping, at any corner (see
the note on the divider's operating point). At ff_wcs gmin and source stepping fail as well in two
of the decks, which differ from the third only in the ratio bits at the start and the clock
frequency. At ff_hot the time step collapses inside the core during the run, as the bias cell's
start-up once did at the fast process and 125 C (see the note on the bias start-up transient).
Neither cause is found beyond that. The bias cell's own deck, which ramps its supplies from zero,
ran at both crossings.

## Mend

The divider deck should reach its operating point without relying on gmin stepping through the
bias core, for example by seeding the core's inner nodes from a bias-only operating point at the
same corner. Ramping the supplies from zero, as the bias cell's deck does, would also serve, but
the latches' power-up state would then have to be set another way. The time-step stop at ff_hot
needs the core's nodes looked at during the stop, and the bench should name the first error of
the log rather than its last line. The changes are in the divider bench, which is not changed
here.
