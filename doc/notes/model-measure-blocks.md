# Block measurements of the phase-domain model

`model/measure.py` measures the oscillator, divider, detector and their noise at the corner that
signoff gives, through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, and returns the figures that the
model is fitted to. `measure_blocks(workdir)` returns them as one dictionary in SI units, and
`python -m model.measure` prints it as JSON and writes it to `blocks.json` in `$SIGNOFF_DIR`. Two
threads run the decks, the ring in one and the divider and detector in the other, so at most two
ngspice runs are alive at a time. The decks are plain ngspice decks under `benches/model/`, and the
divider testbench of the divider bench.

## Oscillator

The ring testbench (`benches/model/ring.sp`) holds the bias cell, the oscillator with its code
sources behind 1 kohm, and the tap loads of the top level, as the oscillator bench has them.

| Run | Codes | Time step | Read |
|---|---|---|---|
| table | bands 0, 16, 32, 48, 63 at fine 0 and 255; bands 0 and 63 at fine 128; proportional units 1 to 3 at fine 0 on bands 0, 32, 63 | 50 steps a cycle | frequency over 3.5 cycles after 3 |
| supply | band and fine code nearest 3.1 GHz from the table | 50 steps a cycle | frequency over 8 cycles before and after a 50 mV step |
| kicks | as the supply run | 50 steps a cycle | impulse sensitivity of node ring1p |
| hop | band 32 to 31 at fine 128 | 25 steps a cycle | time constant of the frequency |

The table's codes change between analyses of one ngspice run, and each analysis starts from its
own operating point. A code changed inside an analysis would leave the bank's off drains and the
fine DAC's node recharging through 100 kohm for tens of nanoseconds (see the note on band hops),
which costs more than a restart. The proportional runs share the time grid of the fine 0 run of
their band, so the grid's error cancels in a step of a few ppm.

The supply step raises every 2.5 V source of the testbench by 50 mV in 100 ps, 11 cycles after
the start, and the frequency is read from 4 cycles after the step. This is the ring's fast
response to the rail. It is about ten times the oscillator bench's figure, which compares two
operating points, because the bias lines lag the rail. The window before the step still carries
the ring's start-up drift, about a tenth of the step.

The band hop runs 72 ns after the code change, at 25 steps a cycle. It gives a time constant, not
a frequency, so the constant error of the coarse step cancels. The running frequency is taken
over 32 cycles, and an exponential is fitted to the windows that start 8 ns or more after the
hop. With 8 cycles the time grid's beat left 57 ppm rms on the tail at ff, too much for the fit.
The response holds more than one time constant, so the fitted one falls as the run grows. At tt
the same data cut at 50, 60, 70, 80 and 90 ns after the hop gave 50, 39, 34, 33 and 32 ns.

### Impulse sensitivity and phase noise

Twenty charge kicks of 3 fC (4 ps triangles, about a tenth of the node's charge swing) go into
ring1p, 2.5 + 1/20 cycles apart at the frequency measured in the supply run, so they step evenly
through the cycle. The edge-time step that each kick leaves comes from the crossings of
ring1p - ring1n within 2 cycles either side of it, skipping 1.5 cycles after any kick, fitted with
one period, one offset of the falling crossings and the step. A local fit keeps the ring's slow
drift out of the steps. One fit over the whole run put that drift into the steps and gave a
sensitivity of one sign only. The phase step per unit charge is the impulse sensitivity over qmax,
and qmax is the node capacitance, from the node's admittance at four times the ring's frequency,
times half the peak-to-peak swing of ring1p. At ff, 50 and 100 steps a cycle gave an rms
sensitivity of 0.425 and 0.413 with the same shape, so the kicks run at 50.

The device noise comes from `.noise` of one `dco_cell` (`benches/model/cell_noise.sp`) held at the
node voltages of cell 1 at 8 phases of one cycle before the first kick. Its outp node is held by a
source whose current a noiseless 1 ohm transresistance turns into the output, so the result is
the short-circuit noise current into the kicked node. The devices fall in three groups (pair,
load and tail), and each group's power is fitted as A + B/f from 10 kHz to ten times the ring's
frequency. The phase noise of each group at 1 MHz is

L = 6 [mean(g^2 A) + mean(g sqrt(B))^2 / f] / (2 (2 pi f)^2)

with g the phase step per charge at each bias phase and f the offset, for the six nodes of the
ring. `flicker_corner_hz` is the offset at which the flicker term of the sum equals its white
term. The estimate leaves out the bias cell (nbias is held by an ideal source), the banks, the
taps, the next stage's base current noise and the correlation between the two outputs of a cell.
Every noise figure is an estimate from simulated sensitivities and device noise.

## Divider

The divider testbench of the divider bench (`benches/divider/divider_tb.sp`) runs short: after
the first divided edge, the next two must each close exactly N input cycles. The first edge
follows input edge 14 from the testbench's power-up state at 3.4 GHz, but input edge 15 at ss
and 8.8 GHz while both periods after it were right, so its place is not checked. Ratio 16 at
3.1 GHz gives the delay from the input edge before
the divided edge to that edge at the detector's clock input. The highest correct frequency is
found by geometric bisection between 3.1 GHz and 12.5 GHz in three trials of ratio 16, the shorter
run. Ratio 31 must then pass at the result, or a second bisection between 3.1 GHz and that result
runs both ratios. The figure is the highest trial that passed, and `divider_fail_hz` is the lowest
that failed (12.5 GHz, never run, where none did), so the figure lies below the true limit by up
to one step of the search (19 %). Hand runs passed up to 9.44 GHz at ss and ff, so the bound lies
above them.

## Detector

The detector testbench (`benches/model/detector.sp`) drives ref_buf with a 1.2 V reference of
150 ps edges through 50 ohm, and clocks the detector from the whole divider at N = 16 (the
divider testbench, with cml2cmos and the top level's wire loads on divp and divn), fed from the
tap's Thevenin source near 3.1 GHz. A first run places the reference's first edge ahead of the
first divided edge and gives the slew rates for the timing noise, and the reference's lag from
its second edge. In the sweep every divided period is 1 ps longer than the reference's, so the
divided edges slide from 5 ps before to 5 ps after the reference at the detector's inputs, 1 ps
apart, in one run of 12 reference periods. Its first comparison, against the buffer's first
edge, is dropped. The sweep takes its maximum step from `sentry.spice.max_step` and has no
breakpoints. The note on the detector's clock gives the reasons and the figures.

The offset is the skew (divided minus reference crossing at the detector's inputs) midway between
the last early and the first late decision, read half a reference period after the divided edge
as the logic reads it. It is positive when the divided clock must be late for balanced decisions,
and it is good to half the sweep's step. The window is the skew range whose decisions are not
within 10 % of a rail at that time. Zero means every comparison settled, so the window lies under
the 1 ps step. The sweep also gives the divider's delay with its loop loads, which the lockstep
bench takes, and the converter's slew rate.

## Timing noise

Every stage that times an edge on its way to the sampler is held at its crossing for `.noise`, and
its output noise, integrated from 1 kHz to 200 GHz, is divided by that node's slew at its crossing
in a transient run.

| Source | Deck | Stage and bias point | Noise at | Slew from |
|---|---|---|---|---|
| reference buffer | `stages.sp` | input inverter, input at its threshold (DC sweep) | sa | detector deck's first run |
| reference buffer | `stages.sp` | level shifter, x at mid-rail (sa held low, y held at its value as x falls, sb from a DC sweep) | x | an edge through a third ref_buf in the same deck |
| detector | `stages.sp` | master transparent, reference balanced | mp - mn | detector deck's first run |
| detector | `stages.sp` | clock followers, divided clock balanced | ckp - ckn | divider run at ratio 16 (divp - divn) |
| divider | `retimer.sp` | retiming slave transparent, the master's outputs held balanced, into bbpd and cml2cmos | divp - divn | divider run at ratio 16 |
| divider | `retimer.sp` | retiming clock followers, ring clock high | rckh - rckl | divider run at ratio 16 (ckp - ckn) |

The level shifter's cross-coupled pair has no stable point with both sides at mid-rail, so y is
held and sb drives x alone. The retimer's hold pair has a loop gain near 3, so the clock-driven
crossing, with half the tail in the hold pair, is no DC point either, and the slave is held
transparent instead. Held nodes take their own stage's noise, so no stage is counted twice. cml2cmos
feeds only the logic and is no source of the loop's jitter.

`detector_noise_s` is the root sum of squares of the detector's and the reference buffer's
stages, and `divider_noise_s` that of the retimer's two stages. `phase_path_noise` keeps each of
the three sources apart.

The retimer deck's operating point at tt converged in one of seven hand trials with the divider
bench's latch seeds as nodesets, which one depending on the order of the deck's lines, and in none
of three without them. With the detector deck's shunts (gmin of 1e-10, 100 Mohm to ground) it
converges at tt, ss and ff.

### Bias line

The bias cell's output into the ring's tails (nb_dco) is integrated by `.noise` in `stages.sp`, and
its density is fitted as A + B/f from 10 kHz to 50 MHz. The ring's frequency against that line
comes from a run of the ring testbench at the codes nearest 3.1 GHz, with a 20 uA step into nbias
11 cycles after the start and two 8-cycle windows 20 cycles apart. The phase noise is then

L(f) = K^2 (A + B/f) / (2 f^2)

with K in Hz/V. It joins the ring's sources as `bias`, and the flicker corner of the sum weights
each part's corner by its white level. The ring's own `.noise` holds nbias with an ideal source,
so the two do not overlap. Every noise figure is an estimate from simulated sensitivities and
device noise.

## Figures

Schematic of every block, `signoff sim signoff/sentry.toml measure --corner C` with a temporary
`measure` bench that runs `python -m model.measure`.

| Figure | tt | ss | ff |
|---|---|---|---|
| band 0, fine 0 (GHz) | 4.046 | 3.232 | 5.066 |
| band 63, fine 255 (GHz) | 1.148 | 0.917 | 1.461 |
| proportional step, 3 units, band 0 / 63 (ppm) | 83.3 / 35.3 | 73.7 / 28.0 | 94.7 / 36.3 |
| codes nearest 3.1 GHz (band, fine) | 8, 105 | 0, 177 | 18, 76 |
| supply sensitivity near 3.1 GHz (MHz/V) | 125 | 126 | 94 |
| band hop time constant (ns) | 33.0 | 35.4 | 23.8 |
| impulse sensitivity, rms | 0.438 | 0.398 | 0.499 |
| qmax (fC) | 33.3 | 31.3 | 37.5 |
| ring phase noise at 1 MHz, pair / load / tail (dBc/Hz) | -89.4 / -92.7 / -92.2 | -89.4 / -92.2 / -92.7 | -90.1 / -93.4 / -92.3 |
| ring phase noise at 1 MHz, sum (dBc/Hz) | -86.4 | -86.4 | -86.9 |
| flicker corner of the phase noise (kHz) | 1.5 | 2.2 | 1.2 |
| divider, highest passing trial (GHz) | 10.50 | 10.50 | 10.50 |
| divider, lowest failing trial, or the untried bound (GHz) | 12.50 | 12.50 | 12.50 |
| divider delay at 3.1 GHz (ps) | 26.0 | 35.2 | 19.7 |
| detector offset (ps) | -0.8 | -3.3 | 0.4 |
| detector window (ps) | 0.0 | 0.0 | 0.0 |
| detector timing noise (ps rms) | 0.24 | 0.34 | 0.19 |
| cml2cmos timing noise (ps rms) | 0.90 | 0.96 | 0.86 |
| CPU minutes (budget 3) | 2.13 | 2.24 | 2.72 |

Every noise row is an estimate from simulated sensitivities and device noise. The ring's sum of
about -86.5 dBc/Hz at 1 MHz from 3.1 GHz is a figure of merit near -146 dBc/Hz with the 12 mW of
the ring, banks and taps, short of the -150 dBc/Hz that the jitter budget assumes. The divider
passed every trial at every corner, so its figure is the last trial and its limit lies above.
The offset here (divided minus reference crossing) has the opposite sign to the detector deck's
figure in the note on the sampler's offset, and agrees with it within the 1 ps step.
