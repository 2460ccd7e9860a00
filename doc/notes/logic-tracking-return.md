# Tracking keeps returning to the last acquisition gear

## Seen

The logic around a ring model (`tests/cases/rtl_pll_ctrl_tb.sv`, scenario `startup`, Icarus) locks
1,760 reference cycles after reset at band 20, fine 181. In the 1,200 cycles after the first lock
the loop spent 281 cycles in tracking and 919 in the last acquisition gear, returned 14 times, and
never stayed in tracking for more than 29 cycles. The ring model steps 3 % a band, 1/170 of a band
a fine code (about 176 ppm) and 30 ppm a proportional unit, and its detector has no noise.

## Cause

A run of 16 equal decisions in tracking returns the loop to the last acquisition gear, whose
proportional step of 2 fine codes (about 3.5 ps a cycle here) leaves a limit cycle of several
picoseconds. After 64 quiet cycles the loop goes back to tracking with the mean code loaded, but
the phase error at that moment is still a few picoseconds, and the tracking gear removes only
the proportional step of about 0.3 ps a cycle. More than 16 equal decisions follow, so the loop
returns again. The plan's own figures give the same picture: a limit cycle of about 7 ps in the
last acquisition gear against 0.3 ps a cycle in tracking.

## Fix

None in the logic yet, since the rule is the architecture's. Lock is allowed to qualify in the
returned gear as well as in tracking, so the loop locks and lock is kept across returns. In
acquisition lock never qualifies. Whether tracking needs a hold-off after each handover, a longer
run limit or an intermediate gear must be settled with the model, because the returned gear's
proportional step dominates the jitter budget while the loop sits there.

## Seen in the logic bench

The logic bench (benches/logic) counts tracking over twelve locked runs: the four cold starts on
the table ring at tt (detector noise 1 ps, offset 3 ps), the six stand-in starts and the
narrow least-span start (harness defaults, no detector noise), and the supply step. Every first
lock qualified in tracking, none in the returned gear, so the qualification in the returned gear
was not needed there. The returns remain: 17 over the locked spans, 89.7 % of the cycles in
tracking. The noiseless stand-in starts returned 7 times in their 100 cycles after lock (31 to 34
cycles in tracking in four of them), the supply step 4 times, N = 31 at tt 4 times in 5,128 cycles
and N = 31 on the slow-scaled ring twice in 600.
