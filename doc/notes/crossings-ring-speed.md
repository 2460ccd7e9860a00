# Ring speed taken from the process name

## Seen

At the crossings the oscillator and settle benches stopped before any figure, although the
ring ran.

| Bench | Corner | Message | Ring as measured |
|---|---|---|---|
| dco | ff_hot | run b0_f0: 2 rising edges, the ring did not start | 4.62 GHz at band 0, fine 0, once the speed was given (see below) |
| settle | ff_wcs | ring run b20: 4 edges, the ring did not start | 2.28 GHz at band 16 and 2.07 GHz at band 20, fine 128, in the same run's saved waveforms |

Both runs were `signoff sim signoff/crossings.toml BENCH --corner C` on the schematic, with the
benches as they are (`benches/dco.py`, `benches/settle.py`).

## Cause

Both benches take the ring's speed against typical from the process name alone (0.78 for ss,
1.0 for tt and 1.28 for ff). The oscillator bench sets its time step and its settling and
measuring windows from it, in cycles of the expected frequency, and the settle bench sets the
two bands of its first search from it. At ff and 125 C the ring runs at about 1.16 of typical,
and with ff devices and wcs passives at about 0.90, so the windows held too few edges and the
search bands lay far below 3.1 GHz. The opposite error leaves fewer than 50 steps a cycle: at
ss_bcs the ring runs at about 1.13 of typical, not 0.78, and the first crossings run there
went through with about 41 steps a cycle at band 0, against about 56 at typical.

## Fix for the crossings

`benches/crossings/ring_speed.py` runs either bench with the speed of each crossing in place of
its process's: 0.85 (ss_cold), 1.16 (ff_hot), 1.13 (ss_bcs) and 0.90 (ff_wcs). The values come
from the first settle runs, from the preset band chosen at ss_cold, ff_hot and ss_bcs and from
the two saved search bands at ff_wcs. `signoff/crossings.toml` runs the oscillator and settle
benches through it. The oscillator runs made with it then measured band 0 at fine 0 at 0.87,
1.14, 1.06 and 0.93 of the 4.046 GHz of typical. The oscillator bench's estimate for band 0 thus
lay 9, 13, 19 and 8 % above the ring, against 12 % at typical with the process's own value, and
every sweep went through.

## Mend

Each bench should take the speed from the ring itself, for example from one band-0 run at fine 0
ahead of the sweep, so that a corner with any mix of process, temperature and passives is timed
right. The change is in `benches/dco.py` and `benches/settle.py`.
