# Ring decks with the real tap loads

## Seen

The ring decks of the oscillator bench, the settle bench's fit and the model's block measurements
load the ring's taps with stand-in followers, and the ring alone runs several hundred ppm from
the whole loop's ring at the same codes. A version of the oscillator and settle decks that loaded
the taps as the top level does was built and run (branch work, not on the main line), through one
subcircuit that held the divider at N = 31 (every p bit at vddl) on the div taps with its own bias line, the
output buffer on the clk taps into 50 fF cap_cmim a side, and the top level's wires xw3 to xw8.
The divider sits on a 2.5 V source of its own (`vdd_div`), so that i(vdd_dco) stays the ring's
current while every supply step and ramp still moves both. The decks that start from an
operating point also include `benches/common/ring_loads_start.sp`, which sets every divider latch
on its high side with `.ic`, as the divider bench does. The supply ramps run with `uic` and leave
it out.

The model's ring deck keeps its stand-in followers. With the real next stages its kicks deck
stopped at the ac analysis of the ring node's admittance ("Transient op failed" at tt, `model`
bench, schematic), because the ac analysis needs a dc operating point and the divider has none
without the `.ic` on its latches, which holds in a transient only. Nodesets at the same values
did not help. The admittance has to come from a transient before that deck can take the real
loads.

The benches keep their stand-in followers, because of the CPU time and the proportional steps
described below. The distance from the whole loop's ring stands on the pending list
(ring_fit_offset), with lockstep's ring_offset_ppm as its figure.

## Operating point

With the divider in the deck, no operating point was found without the latch states (gmin
stepping, source stepping and the transient operating point all failed at tt). With them, a
single transient operating point at tt needs about 8 s of CPU by gmin stepping, since dynamic
gmin stepping fails and true gmin stepping completes, against under 2 s by source stepping. At
ss source stepping fails and dynamic gmin stepping completes in about 2 s. Nodesets from an
earlier operating point made both slower, and made source stepping fail at tt. That version
started every run cold and takes the first method that solves the deck at the corner
(a probe run of 2 ps), source stepping first. At band 8, fine 148 and tt, the ring ran at
3.0910325 GHz from source stepping and 3.0910284 GHz from gmin stepping with nodesets (hand runs,
schematic, 30 cycles at 6.45 ps).

## CPU time

The divider adds about 130 HBTs to the 150 MOSFETs of the banks, drivers and bias, and a time
point costs about three times as much as with the stand-in followers. The step rule also holds
every band below 3.1 GHz at 6.45 ps, up to 2.7 times the points of 50 steps a cycle.

| Part, tt | Stand-in followers, 50 steps a cycle | Real loads, step rule |
|---|---|---|
| band sweep | 179 runs | 138 runs, 19.1 min |
| supply runs and step check | | 1.6 min |
| band hop | | 2.8 min |
| both ramps | | 0.75 min |
| cpu_minutes | 6.55 | 23.9 |

The real-load runs are one `dco` bench run at tt (schematic); the other column is the same bench
before the change. The same bench took 21.5 CPU minutes at ss, where dynamic gmin stepping
solves each operating point in about 2 s, and 40.5 at ff, where source stepping fails and true
gmin stepping takes about 13 s a run. That version measured the proportional step at bands 0, 32 and 63 only, and still
stayed over its budget of 8 CPU minutes, and no cut of windows or runs that keeps every band at
both fine rails brings it under.

## Proportional step

With the real loads the proportional steps moved far more than a load on the taps can explain,
and the three segment codes no longer add up. The step of both segments (code 3) should be
close to the sum of the one-unit and two-unit steps.

| Band 0, ppm | Code 1 | Code 2 | Code 3 | Codes 1 and 2 added |
|---|---|---|---|---|
| tt, stand-in followers | 161 | 237 | 377 | 398 |
| tt, real loads | 212 | 337 | 476 | 549 |
| ss, real loads | 117 | 193 | 377 | 310 |

Each row is one `dco` bench run (schematic). A hand run of the same codes at band 0 and tt with
windows of 20 cycles after 3 (schematic, real loads) read 234, 251 and 425 ppm over the first 3
periods, 179, 252 and 401 over 17 periods, and 171, 248 and 395 over periods 7 to 17. The
3-period window of the bench therefore carries an error of tens of ppm once the divider is in
the deck, most likely because the divider's edges make the truncation control cut the step at
different instants in each run, so the runs no longer share their integration error. The
proportional runs need windows of 10 periods or more to resolve steps of tens of ppm.
