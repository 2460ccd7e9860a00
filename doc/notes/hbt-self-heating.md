# HBT self-heating

Every npn13G2 instance carries `selft=0`, which removes its thermal network, and a `dtemp` equal
to its static rise. The rises were taken from an operating point with self-heating on at the
typical corner, where switching pairs sit at their balanced point and each device carries half
its tail current. The largest are 9.5 K for the output buffer's pair, 6 K for the ring's pairs and
3.5 K for the output buffer's followers. Divider cells 2 to 4 scale theirs with their tail
currents.

## Why self-heating is off

Most logs of the loop, settling and divider testbenches reported "The temperature limiting
function received NaN", and several stopped with a collapsed time step or found no operating
point. The kit's npn13G2 is a VBIC model with a thermal node (rth about 11 kK/W and cth about
0.43 pJ/K for one emitter, so a time constant near 5 ns), and that node turns NaN in these runs.
The same decks do not print the message with self-heating switched off. Self-heating was not the
only cause of stalls, since the settling run still stopped at 182.56 ns at typical with `selft=0`
(see the note on the settling run's time step).

## Self-heating on and off at every corner

Each periphery testbench and a ring testbench were run at tt, ss and ff with the netlists as
written (off) and with every `selft=0 dtemp=X` turned into `selft=1 dtemp=0` (on), in copies
under `build/heating/`. The runs are made by `benches/heating/run.py`, which moves each
periphery testbench to the corner's models, supplies and temperature, and adds an operating
point ahead of its first transient. The ring testbench (`benches/heating/ring.sp`) is the
oscillator with banks, taps, divider tap loads and the output buffer of the outbuf bench, at the
codes nearest 3.1 GHz at each corner, run for 40 ns with the last 8 ns read, so the thermal
nodes have settled. The divider testbench (`benches/heating/divider.sp`, around the divider
bench's own testbench) runs N = 31 from a 3.1 GHz tap for 45 ns and reads the last two divided
periods. Every figure below comes from these runs, with no mismatch.

```
build/venv/bin/python benches/heating/run.py --spiceinit build/signoff/sentry.sim.dco/spice/.spiceinit -j 1
```

| Figure | tt off | tt on | ss off | ss on | ff off | ff on |
|---|---|---|---|---|---|---|
| bias, supply current (mA) | 0.463 | 0.463 | 0.428 | 0.428 | 0.505 | 0.505 |
| bias, unit output (uA) | 102.8 | 102.8 | 94.9 | 94.9 | 112.5 | 112.4 |
| bias, CML swing of two units (mV) | 325.6 | 325.5 | 333.5 | 333.5 | 320.8 | 320.6 |
| ring and taps, supply current (mA) | 4.996 | 4.994 | 4.610 | 4.609 | 5.470 | 5.469 |
| ring node swing (mV) | 255.3 | 255.3 | 271.9 | 271.9 | 247.9 | 247.9 |
| output tap swing (mV) | 335.9 | 335.8 | 341.9 | 341.9 | 330.5 | 330.4 |
| ring frequency (GHz) | 3.0878 | 3.0870 | 3.0896 | 3.0908 | 3.0898 | 3.0871 |
| outbuf driven by the ring, current (mA) | 2.531 | 2.530 | 2.341 | 2.339 | 2.766 | 2.765 |
| outbuf driven by the ring, swing (mV) | 419.8 | 419.7 | 425.6 | 425.5 | 417.4 | 417.2 |
| outbuf driven by the ring, duty cycle (%) | 50.00 | 50.00 | 50.00 | 50.00 | 50.00 | 49.99 |
| divider, current (mA) | 5.865 | 5.863 | 5.435 | 5.434 | 6.422 | 6.420 |
| divider output swing (mV) | 368.9 | 368.7 | 379.2 | 379.0 | 359.5 | 359.4 |
| first 2/3 cell output swing (mV) | 386.7 | 386.5 | 394.6 | 394.5 | 376.1 | 375.9 |
| outbuf testbench, current (mA) | 2.534 | 2.532 | 2.342 | 2.340 | 2.770 | 2.769 |
| outbuf testbench, swing (mV) | 412.6 | 411.9 | 419.5 | 419.0 | 409.4 | 408.5 |
| outbuf testbench, duty cycle (%) | 50.00 | 50.45 | 50.00 | 50.42 | 50.00 | 50.47 |
| ref_buf, current (mA) | 0.472 | 0.472 | 0.432 | 0.432 | 0.521 | 0.521 |
| ref_buf, swing (mV) | 312.0 | 312.0 | 317.4 | 317.4 | 309.0 | 308.9 |
| ref_buf, rising delay (ps) | 484.2 | 484.2 | 719.7 | 719.7 | 348.8 | 348.8 |
| bbpd, current from vdd (mA) | 1.041 | 1.040 | 0.956 | 0.956 | 1.147 | failed |
| bbpd, current from vddl (uA) | 57.5 | 57.4 | 50.3 | 50.3 | 67.1 | failed |
| bbpd, clock to decision (ps) | 596.2 | 596.3 | 762.0 | 762.1 | 481.3 | failed |
| bbpd, offset (ps) | 0.5 | 0.5 | 4.0 | 4.0 | -0.4 | failed |
| cml2cmos, current (mA) | 0.326 | 0.326 | 0.295 | 0.295 | 0.367 | 0.366 |
| cml2cmos, rising delay (ps) | 535.8 | 536.0 | 678.6 | 678.6 | 436.8 | 437.0 |
| cml2cmos, shortest high pulse (ps) | 626.2 | 625.9 | 613.5 | 613.3 | 634.7 | 634.4 |

Currents move by less than 0.1 %, swings by less than 0.25 %, and delays and pulse widths by less
than 0.3 ps.
The ring's frequency moves by -240 ppm at tt, +380 ppm at ss and -890 ppm at ff, which is one to
five fine codes. The loop removes such an offset, but a model fitted to runs with `selft=0` carries
it in its band table.

The outbuf testbench's duty cycle moves by 0.42 to 0.47 points with self-heating on. This is a
start-up effect of that testbench. Its input sine starts a quarter period in, so the operating
point leaves one output device at 12 to 18 K and the other cold, and its 6 ns transient is only
about one thermal time constant long. The same buffer driven by the ring for 40 ns reads 50.00 %
both ways.

## Rises in operation

The rises of the operating point depend on the state that it finds. In the ring testbench every
pair is balanced there, and the mean over the last 8 ns of the 40 ns run is the rise in
operation. The divider testbench holds its latches by initial conditions through its operating
point, so it gives only the rise in operation, over its last 20 ns. The table compares them with
the `dtemp` that each instance carries (K).

| Device | dtemp | tt op | tt running | ss op | ss running | ff op | ff running |
|---|---|---|---|---|---|---|---|
| ring pair (dco_cell) | 6 | 6.04 | 5.53 | 5.09 | 4.61 | 6.96 | 6.41 |
| output and divider taps (dco) | 2 | 2.13 | 1.75 | 1.79 | 1.45 | 2.47 | 2.04 |
| outbuf follower | 3.5 | 3.50 | 3.49 | 3.01 | 2.99 | 4.01 | 4.01 |
| outbuf pair | 9.5 | 9.32 | 7.92 | 7.80 | 6.57 | 10.8 | 9.18 |
| first 2/3 cell, clock pair | 2 | | 2.04 | | 1.68 | | 2.39 |
| first 2/3 cell, clock follower | 2.5 | | 2.27 | | 1.92 | | 2.62 |
| divider retimer, clock pair | 1 | | 1.32 | | 1.09 | | 1.55 |

A switching device dissipates less on average than at the balanced point, because it carries the
whole tail current only while its collector sits low. At typical the fixed `dtemp` values of the
ring and the buffer are therefore up to 1.6 K above the rise in operation (the output pair), and
at slow, where the currents are lower, up to 2.9 K. At fast the ring pairs run 0.4 K and the
buffer's followers 0.5 K hotter than their `dtemp`, while the output pair runs 0.3 K cooler. In
the divider the retimer's clock pair runs 0.1 to 0.55 K hotter than its 1 K.

In the periphery testbenches the operating point has one side of each pair on. Among the block
devices, the largest rises found there were 3.6 K (tt) and 3.0 K (ss) for the clock pair of the
detector's master latch, whose `dtemp` is 1.5 K, and 0.57 K (tt), 0.30 K (ss) and 0.82 K (ff)
for the cml2cmos output pair, whose `dtemp` is 0.5 K. These are rises of one static state, not
means in operation.

None of these differences moves a current, swing or delay of the table by more than the amounts
given above, so the fixed `dtemp` values were left as they are.

## Failure with self-heating on

The bbpd testbench at ff with self-heating on found no operating point ("The temperature limiting
function received NaN", then "Transient op failed, timestep too small"), with every node of the
bias cell at NaN. This is the failure that led to `selft=0`, and that cell of the table has no
figure. Its off counterpart ran.

## Cost

Each ring run took 0.40 to 0.57 CPU minutes, each divider run 0.32 to 0.46, each bbpd run 1.2 to
1.6, each ref_buf run 0.25 to 0.34, and the others under 0.13. The whole table took about 18 CPU
minutes, with at most two ngspice runs at a time.
