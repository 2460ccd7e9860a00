# Divider bench does not start at ff_wcs

## Seen

At ff_wcs (ff devices, 2.625 V and 1.26 V, -40 C, wcs passives, schematic,
`signoff sim signoff/crossings.toml divider --corner ff_wcs`) the divider bench stopped with
"Transient op failed, timestep too small". Two of its three decks (the lower half of the sweep,
which starts at code 0, and the delay run at N = 31) failed their operating point. Dynamic and
true gmin stepping and source stepping all failed, with a singular matrix at the bias core's node
xbias.pg_ptat. The upper half of the sweep, which starts at code 12, converged through true gmin
stepping. At ss_cold and ss_bcs the same bench ran and every ratio was correct.

## Cause

The bias core has no operating point that Newton finds without gmin stepping, at any corner (see
the note on the divider's operating point). At ff_wcs gmin and source stepping fail as well in two
of the decks, which differ from the third only in the ratio bits at the start and the clock
frequency. Why this corner and these decks fail is not found. The bias cell's own deck, which
ramps its supplies from zero, started at ff_wcs in 1.84 us.

## Mend

The divider deck should reach its operating point without relying on gmin stepping through the
bias core, for example by seeding the core's inner nodes from a bias-only operating point at the
same corner. Ramping the supplies from zero, as the bias cell's deck does, would also serve, but
the latches' power-up state would then have to be set another way. The change is in the divider
bench, which is not changed here.
