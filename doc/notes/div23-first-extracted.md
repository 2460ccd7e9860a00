# The extracted first 2/3 cell in the benches

## Seen

With Magic's extraction of the drawn cell in place of its schematic, two decks lost their
operating point.

- The divider bench at ss stopped with "Transient op failed, timestep too small" after every
  stepping method failed, and its logs at tt and ff printed "The temperature limiting function
  received NaN" before gmin or source stepping rescued them.
- The whole loop deck found no operating point at tt, ss or ff: dynamic gmin, true gmin and
  source stepping failed, then the transient fallback, with the bias core's first device named.

## Causes

Extraction writes each npn13G2 as `npn13g2 nx=1`, with the kit's default `selft=1`. Every other
cell runs with `selft=0` and a fixed rise `dtemp`, since the thermal nodes go to nan in these
decks (the note on HBT self-heating). That was the divider bench's failure.

The layout draws each tail and follower current source as one nmosHV PCell with two to five
fingers, and Magic writes each finger as a device of its own, 20 devices where the schematic
has six. Their sum carries the same current (0.509 mA from five 10 um fingers and from one
50 um device with ng=5, at 1.06 V on the gate), but the loop deck's operating point did not
converge with them. Hand runs of the loop's operating point alone (16 s each) sorted the
causes:

| Netlist of the first cell in the loop deck | tt | ss | ff |
|---|---|---|---|
| schematic | solved | solved | solved |
| schematic, its lines in three random orders | solved | solved | not run |
| schematic, each tail split into 10 um fingers | failed | failed | not run |
| extraction, with self-heating settings | failed | failed | failed |
| extraction, fingers turned so that each drain is the schematic's | not run | failed | not run |
| extraction, without junction areas | not run | failed | not run |
| extraction, fingers merged back into the schematic's devices | solved | solved | solved |

So the split fingers alone, not the wiring capacitance, the orientation or the junction areas,
left the loop's operating point unsolved. On the extraction with split fingers, holding the
divider's latches (with the clock held high) and the bias core with `.ic` lines, as the divider
bench does, solved it at ff but not at tt or ss; `gmin=1e-11`, `itl1=2000`, `gminsteps=100`,
`srcsteps=100` and changed pivot tolerances did not solve it at tt; and the sparse solver in
place of KLU solved it at tt but not at ss.

## Fix

`layout/extracted.py` writes the netlist that every bench simulates
(build/layout/div23_first.spice, the `extracted` key of both configurations) from Magic's
extraction (`signoff extract`) and the schematic:

- each npn13G2 takes the schematic's `selft` and `dtemp`, matched by name;
- the fingers of each MOS go back to one device of the schematic's name, w and ng, as the
  PCell was drawn, with Magic's junction areas summed and `pre_layout=0`.

It fails on any device that it cannot match, a finger count or width that differs from the
schematic's, or an npn13G2 missing on either side. Sign-off's pex check holds the file to the
schematic and to Magic's capacitance.
