# Cold start at N = 16 on the fast ring stayed on the low rail

## Seen

In the logic bench (RTL in Verilator around the model's loop, table ring scaled to ff) the cold
start at N = 16 never locked. The search ended at band 57, the loop drove the fine code to 0 by
cycle 1,241 and held it there to the end of the case at cycle 4,000, with the phase error growing
by 0.77 ps a cycle (`signoff sim signoff/sentry.toml logic --corner tt`, revision d9e987e, model).

## Cause

The last search step counted 256 divided edges at band 57, equal to its target, so the band was
kept. Over that window the ring ran 0.27 % slow, 255.3 edges, and the count reads 256 whenever the
first edge falls within 3.1 ns of the window's start. At fine 0 with the segments out, band 57 is
still 77 ppm slow. A residual that small takes about 26,000 cycles to slip the two edges on which
the acquisition gears hop, so the loop waited on its rail.

The proportional step does not enter. With the GAIN override at codes 5, 7 and 12, and with
detector seeds 1 to 5, the search ended the same way. The case appeared with the ring table of
the four-segment bank, which puts band 57 at ff 316 ppm slower than the former table, where fine 0
still reached the target with 243 ppm to spare.

Starting the loop higher after a tie, as the review of the built design proposed (fine 64 after a
256-cycle step), does not help, because the reach below the search's code is what is short.
Started at fine 64, the loop reached fine 0 by cycle 1,251 and stayed there up to cycle 3,000.

## Fix

In acquisition an integral held on its rail for 256 reference cycles hops the band toward the
rail, like a slip on the rail, and counts toward the four hops. It lands 171 codes off the rail,
as a tracking hop does, since the target then lies about one band's worth of codes from the
neighbour band's far rail. From half a period a target more than 23 codes inside the rail at
85 ppm a code brings the phase back within 256 cycles, so only targets near the tracking guards
can hop early, onto a band that also holds them.

## Result

The case hopped from band 57 to 56 at cycle 1,503 and locked at cycle 2,271 (22.7 us) at fine
157 (`signoff sim signoff/sentry.toml logic --corner tt`, revision e0c6a13, model). The wide
least-span case locks at cycle 2,590 instead of 3,228 (`doc/notes/logic-acquisition-slips.md`).
The model bench made no rail hop in any cold start at tt, ss or ff, and its cold start, tracking
bandwidth, supply and drift rows were met at every corner (`signoff sim signoff/sentry.toml model --corner X`, revision
5a25b71, model):

| Figure | tt | ss | ff |
|---|---|---|---|
| cold start, worst of N = 16 to 31 (us) | 21.02 | 20.59 | 19.84 |
| tracking bandwidth, N = 16 to 31 (MHz) | 2.42 to 3.91 | 2.20 to 2.81 | 2.35 to 3.53 |
| ratios that fail to lock or hold lock | 0 | 0 | 0 |

## Polarity check

The polarity case writes the ratio after its first records, so it runs at two ratios, and its
check collected the segment code by band group alone and reported two codes in group 8. It now
checks the code in every cycle against the generated table by ratio and band group.
