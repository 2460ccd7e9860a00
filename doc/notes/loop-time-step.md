# Collapsed time step in the whole loop

## Seen

With self-heating off everywhere, runs of the loop bench (tt, schematic, 60 reference cycles at
about 95,000 time points) still stopped now and then with "Timestep too small". Every stop came
at a divided edge at the detector: 8 to 46 ps after the reference edge, as the divided clock
switched the detector's master from tracking to holding. The solver named the master's clock
transistor (xpd.xmaster.xqk1) in four runs and the converter's input transistor (xpd.xconv.xq2)
in one. The step fell from its full 6.45 ps to 8e-24 s at one time point, so Newton failed there
at every step size. The stop at 171.8 ns was examined: the reference had switched 46 ps earlier,
the decision had not changed since the start (the loop was still slewing), no digital event of
the co-simulation fell near it, and no node was outside the rails.

Each row below is one run of the loop bench at tt on the schematic.

| Solver options besides rshunt 1e9 and KLU | Result |
|---|---|
| none | stop at 461.8 ns |
| itl4 60 | stop at 461.8 ns |
| gmin 1e-10 | 60 cycles (detector before its offset fix, preset fine 130) |
| gmin 1e-10, present detector | stop at 171.8 ns |
| vntol 1e-5 | stop at 171.8 ns |
| gmin 1e-10, vntol 1e-5 | stop at 291.8 ns |
| gmin 1e-10, vntol 1e-4 | 60 cycles |
| gmin 1e-10, vntol 1e-5, trtol 1 | 60 cycles |
| gmin 1e-10, vntol 1e-5, Gear integration | 60 cycles, but the ring ran 4,800 ppm slow |
| Sparse in place of KLU | 60 cycles with the old detector; no operating point with the present one |

## Cause

The reported step of about 1e-23 s is ngspice's delmin after eight cuts of a full-size step that
Newton could not cross at a CML edge. With ngspice's default chgtol (1e-14 C) the truncation error
control never binds on the femtofarad CML nodes, so the time grid was the maximum step and the
breakpoints alone, and the stops moved with any change to the circuit or the solver.

## Fix

The first fix followed the settling run: breakpoints every 5 ps from 60 ps before to 140 ps after
each reference edge at the detector, and from 540 to 800 ps after it, with rshunt 1e9 and gmin
1e-10. Three runs went through their 60 cycles at 16.8 to 16.9 CPU minutes against 13.9 without
breakpoints (loop bench at tt, schematic).

The header's `chgtol=1e-17` lets the truncation control bind, and the loop deck now runs
without breakpoints (`benches/common/breakpoints.sp` is no longer included by it). Its maximum
step comes from `sentry.spice.max_step`, 6.45 ps at 3.1 GHz, which is a quarter of the fastest
CML edge. The deck also drops gmin 1e-10 for ngspice's default and takes a 10 Gohm shunt (see
the note on the loop's operating point).

The step also sets the ring's frequency, since trap slows a ring at a longer step. The loop's
25 ns phase run at tt (band 8 fine 129, schematic) read the ring above 3.1 GHz by:

| Options | Maximum step (ps) | Ring above 3.1 GHz (ppm) |
|---|---|---|
| default chgtol, breakpoints | 6.45 | 605 |
| default chgtol, breakpoints | 3.23 | 1,798 |
| default chgtol, breakpoints | 1.61 | 2,100 |
| default chgtol, breakpoints | 0.8 | 2,176 |
| chgtol 1e-17, breakpoints | 6.45 | 864 |
| chgtol 1e-17, no breakpoints | 6.45 | 783 |

That is about 38 ppm/ps² of step, so a bench whose frequency figure feeds the loop must take the
loop's step.

| Run (loop bench, schematic) | Revision | Cycles | final_phase_ps | freq_error_ppm | CPU minutes |
|---|---|---|---|---|---|
| tt, band 8 fine 134 | 8315303 | 45 | 13.2 | 34.9 | 18.2 with the model comparison |
| ss, band 0 fine 174 | 8315303 | 45 | 11.5 | 49.4 | 13.4 |
| ff, band 18 fine 60 | 8315303 | 45 | 9.1 | 43.5 | 23.4 |
| tt, band 8 fine 134 | 66f9521 | 42 | 13.3 | 96.4 | 18.5 with the model comparison |
| ss, band 0 fine 174 | 66f9521 | 42 | 11.4 | 43.9 | 13.3 |
| ff, band 18 fine 60 | 66f9521 | 42 | 9.8 | 70.6 | 24.7 |

Revisions 8315303 and 66f9521 were working revisions that are not in the history; their work
was committed as 020387b.

Every run went through without a time-step stop and locked. Two earlier runs of 60 cycles from
the uncorrected presets (band 8 fine 148 at tt, band 0 fine 186 at ss, with rshunt 1e9 and gmin
1e-10) also went through without a stop, at 18.4 and 15.5 CPU minutes, but did not lock (see the
note on the presets' bow). The transient takes 2.2 to 2.4 CPU seconds a nanosecond at tt and 3.3 at ff on a
shared machine, so the bench runs 42 reference cycles and a 16 ns phase run. The phase error
first crosses zero after 19 to 21 cycles and overshoots by up to 16 ps at tt, so the 20 judged
cycles cannot start earlier than cycle 22. At ff the bench stays above its budget of 20 CPU
minutes.
