# sentry-synth

sentry-synth is an integer-N bang-bang digital PLL for IHP SG13G2. It multiplies a 100 MHz CMOS
reference by N = 16 to 31 to a differential CML clock of 1.6 to 3.1 GHz for the CML high-speed logic
of a BiCMOS mixed-signal chip. The oscillator is a three-stage HBT CML ring tuned by a 6-bit
switched-capacitor band bank, an 8-bit fine DAC driven by a first-order sigma-delta, and a
proportional capacitor switched directly by the detector. The divider chains four HBT CML 2/3 cells
with reset and AND merged into the latch, retimed by the ring. An HBT CML sampling flip-flop compares
the divided clock with the reference, and logic clocked by the reference closes the loop with
acquisition and tracking gears. CML blocks run from 2.5 V and the logic from 1.2 V.

```
 ref_in --> ref_buf --> bbpd (samples ref at the divided edge) --+--> decision_n --> prop capacitor
                          ^                                      +--> decision --> logic (ref clock)
                          | divp/divn                                               | band fine prop_seg p
 clk_outp/n <-- outbuf <--+-- dco (ring, banks, taps) <-------------------------------+
                          +--> divider (4 x 2/3, retimed) --> cml2cmos --> logic
```

## Results

Every figure comes from the schematic (no block is drawn yet), from the benches of
`signoff/sentry.toml` run by `signoff run` in the clean-clone CI run described under Set-up, at
the typical (tt, 2.5 V and 1.2 V, 27 C), slow (ss, 2.375 V and 1.14 V, 125 C) and fast (ff,
2.625 V and 1.26 V, -40 C) corners. The model's figures come from the phase-domain model fitted
to block measurements made in the same bench at that corner. Jitter figures are estimates from
simulated sensitivities and device noise, with the reference taken as -150 dBc/Hz flat.

| Whole transistor loop (`loop`, tt, N = 31) | Limit | Figure |
|---|---|---|
| phase error at the first comparison (ps) | at least 50 | 61.4 |
| largest phase error at the detector, last 20 cycles (ps) | at most 15 | 11.8 |
| mean frequency error, last 20 cycles (ppm) | at most 150 | 9.81 |
| power from both rails at 3.1 GHz (mW) | at most 50 | 39.4 |
| model against transistors, cycles to a quarter of the start error (%) | at most 20 | 0 |
| preset's frequency error after the ring's start-up (ppm) | | 604.8 |
| reference buffer's delay to the detector (ps) | | 563.2 |
| CPU minutes | 20 (architecture) | 18.7 |

The loop starts from the preset codes (band 8, fine 129) in the last acquisition gear, with the
reference placed 62 ps ahead of the first compared divided edge at the detector's inputs, and
reaches a quarter of its start error in 5 cycles. The model from the same start takes as many
cycles. `doc/plots/lock_transient.png` shows the run made before the proportional step was
raised.

| Ten cycles on transistors, started in lock (`lockstep`, N = 31) | Limit | tt | ss | ff |
|---|---|---|---|---|
| divided periods that are not N ring periods | 0 | 0 | 0 | 0 |
| corrections against the decision | 0 | 0 | 0 | 0 |
| model against transistors, step of one decision (%) | at most 20 | 12.8 | 6.75 | 6.08 |
| step of one decision, transistors (ppm) | | 210.5 | 156.3 | 179.5 |
| step of one decision, model (ppm) | | 186.5 | 146.4 | 191.1 |
| CPU minutes | 8 (architecture) | 10.1 | 9.82 | 11.6 |

| Supply ripple on the whole loop (`ripple`, tt) | Limit | Figure |
|---|---|---|
| peak-to-peak output time-interval error, 10 mVpp at 20 MHz on the 2.5 V rails (ps) | at most 25 | 11.8 |
| CPU minutes | 20 (architecture) | 12.4 |

| Oscillator bench (`dco`) | Limit | tt | ss | ff |
|---|---|---|---|---|
| band 0, fine 0 (GHz) | at least 3.1 | 4.05 | 3.24 | 5.07 |
| band 63, fine 255 (GHz) | at most 1.6 | 1.15 | 0.92 | 1.46 |
| least overlap of adjacent bands (% of a band) | at least 10 | 35.7 | 27.3 | 42.2 |
| least fine span (coarse steps) | at least 1.2 | 1.52 | 1.34 | 1.68 |
| peak voltage on a bank lv device (V) | at most 1.32 | 1.22 | 1.17 | 1.28 |
| proportional step of the selected segments (ppm), band 0 / 32 / 63 | | 161 / 138 / 168 | 159 / 132 / 140 | 188 / 163 / 167 |
| band hop 32 to 31, settled within 100 ppm (ns) | | 75.9 | 86.0 | 62.0 |
| CPU minutes | 8 (architecture) | 6.94 | 8.90 | 8.71 |

The proportional segments weigh two and three units, and the logic selects 2 units at bands 0 to
6, 3 at bands 7 to 50 and 5 above (`doc/notes/dco-prop-step.md`).

| Divider bench (`divider`) | Limit | tt | ss | ff |
|---|---|---|---|---|
| ratios 16 to 31 correct at 3.4 GHz | 16 | 16 | 16 | 16 |
| delay, input edge to divided edge (ps) | | 26.0 | 35.2 | 19.7 |
| CPU minutes | 4 (architecture) | 3.32 | 3.06 | 3.97 |

| Output buffer (`outbuf`, ring tap and buffer at 3.1 GHz, 50 fF a side, 10 mismatch samples) | Limit | tt | ss | ff |
|---|---|---|---|---|
| duty cycle at the differential crossing, worst sample (%) | 45 to 55 | 48.4 to 51.3 | 48.0 to 51.5 | 48.8 to 51.0 |
| CPU minutes, all samples | 0.5 a sample (architecture) | 1.23 | 1.06 | 1.75 |

| Settling run (`settle`, behavioural ring and divider fitted at the corner) | Limit | tt | ss | ff |
|---|---|---|---|---|
| phase error at the first comparison (ps) | at least 50 | 75.3 | 74.7 | 75.8 |
| largest phase error, last 20 cycles (ps) | at most 15 | 9.70 | 13.4 | 11.1 |
| mean frequency error, last 20 cycles (ppm) | at most 150 | 43.3 | 10.8 | 2.09 |
| detector offset (ps) | under 5 (review) | 2.75 | 1.34 | 3.88 |
| CPU minutes | 6 (architecture) | 4.89 | 4.64 | 5.30 |

| Phase-domain model (`model`) | Limit | tt | ss | ff |
|---|---|---|---|---|
| cold start, reset to lock, worst of N = 16 to 31 (us) | at most 25 | 20.5 | 24.5 | 19.6 |
| divider's top above the ring's top (%), a lower bound | at least 5 | 159.3 | 224.5 | 107.1 |
| integrated jitter 10 kHz to 50 MHz, worst N (ps, estimate) | at most 10 (stretch 7) | 3.87 | 4.80 | 3.49 |
| tracking bandwidth, N = 16 to 31 (MHz) | 2 to 4.5 | 2.23 to 4.09 | 1.90 to 4.15 | 2.47 to 5.60 |
| ratios that fail to lock or hold lock | 0 (own row) | 0 | 0 | 0 |
| upsets after a 2 mV step, under 10 mVpp at 100 kHz, and over a drift across a band | 0 (own rows) | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |
| CPU minutes | 8 (architecture) | 4.91 | 4.83 | 5.61 |

The model's reference spur is not estimated, because the model has no disturbance within a
reference cycle. The divider's top is a lower bound, since every trial up to 10.5 GHz passed.

| Logic bench (`logic`, RTL in Verilator around the model's loop) | Limit | Figure |
|---|---|---|
| failed checks | 0 | 1 |
| a calibration that cannot succeed sets cal_fail | at least 1 | 1 |
| worst error of the monitor's frequency read (%) | at most 0.5 | 0.11 |
| reference periods from the last reference edge to alarm_ref | at most 16 | 13.9 |
| reference periods from 2 % off to alarm_freq, worst sign | at most 1,100 | 741 |
| alarms while locked | 0 | 0 |
| CPU minutes | 2 (architecture) | 0.96 |

The one failed check is a cold start on a ring with the least fine span that the specification
allows (1.2 bands), which locks at 31.9 us. The logic's reset test in Icarus (`reset`) finds no
unknown output over 1,604 checks. The blocks' shortest benches were also run at four crossings of
process, temperature, supply and passives by `make crossings`, which CI does not run; its record
and its misses are in `doc/crossings.md`. Rows that are not met, and every part of the
specification that is not built yet, stand in `signoff/pending`, which CI prints.

## Analog top

`analog/pll.sp` holds every analog block. The logic is not part of it: the testbenches
co-simulate `rtl/pll_ctrl.sv` through ngspice's d_cosim and Verilator, with bridges that switch
like standard cells at 1.2 V.

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 2.5 V for the bias, reference buffer, detector, converters and output buffer |
| vdd_osc | supply | 2.5 V for the ring and the divider |
| vddl | supply | 1.2 V for the banks' drivers and the converters' outputs |
| vss | supply | ground |
| ref_in | in | 100 MHz CMOS reference, 1.2 V |
| en | in | bias enable, 1.2 V |
| band0 to band5, fine0 to fine7 | in | oscillator codes from the logic; a higher code lowers f |
| prop_seg0, prop_seg1 | in | proportional segments, one and two units |
| p0 to p3 | in | ratio bits, N = 16 + p |
| decision | out | detector decision to the logic, high when the divided clock is late |
| div_clk | out | divided clock to the logic |
| clk_outp, clk_outn | out | CML output clock, 50 fF each side |

The ring and the divider have their own 2.5 V pin. The logic is in `rtl/` as SystemVerilog: the
loop filter with its gears and sigma-delta, the band search, the lock detector, the frequency
monitor and the register block with the start-up sequence (`pll_ctrl`).

## Testbenches

| Bench | What it runs | Corners | CPU minutes a run |
|---|---|---|---|
| `dco` | 64 bands at fine 0 and 255, fine LSB, proportional steps at every fourth band, supply sensitivity, a band hop, lv stress with both supply ramps; decks in `benches/dco/` | tt, ss, ff | 6.94 to 8.90 |
| `divider` | every N from 16 to 31 at 3.4 GHz, three periods each, delay and current at 3.1 GHz; deck in `benches/divider/` | tt, ss, ff | 3.06 to 3.97 |
| `outbuf` | the ring with its banks, taps and loads at the corner's codes for 3.1 GHz, and the output buffer into 50 fF a side, ten mismatch samples; deck in `benches/outbuf/` | tt, ss, ff | 1.06 to 1.75 |
| `loop` | whole transistor loop with the co-simulated logic at N = 31 from the preset codes in the last acquisition gear, 62 ps at the first comparison, 60 reference cycles, and the model from the same start; deck in `benches/loop/` | tt | 18.7 |
| `lockstep` | the model's block measurements, then the whole transistor loop started in lock at the corner's codes, ten cycles with the divided clock held late and ten held early | tt, ss, ff | 9.82 to 11.6 |
| `ripple` | whole transistor loop started in lock, 10 mVpp at 20 MHz on both 2.5 V rails, 200 steps a ring cycle | tt | 12.4 |
| `settle` | behavioural ring and divider fitted at the corner, transistor bias, reference buffer, detector and converter, co-simulated logic with the divided clock, 100 reference cycles; decks in `benches/settle/` | tt, ss, ff | 4.64 to 5.30 |
| `model` | block measurements (ring table, band settling, supply step, charge kicks and `.noise` of the ring, detector sweep, divider search), the model's fit, and runs of the model around the RTL: cold start and tracking at every N, supply step, 100 kHz ripple and drift; decks in `benches/model/` | tt, ss, ff | 4.83 to 5.61 |
| `logic` | the RTL in Verilator around the model's loop through cocotb: cold starts, failed calibrations, lost reference, off-frequency outputs, monitor reads, supply steps, slips, band edges and correction signs | none | 0.96 |
| `reset` | the logic in Icarus, counting unknown outputs in and after reset | none | under 0.1 |

The model (`model/`) steps the ring's phase in continuous time between the logic's events and
closes the loop around the RTL through cocotb on Verilator (`model/harness.py`). Its ring is a
capacitance model fitted to the measured table (`model/ring.py`), and its noise comes from the
ring's impulse sensitivity and device noise (`model/noise.py`). Three planted faults, each a
patch under `tests/faults/` that signoff applies to a copy, check that the benches catch a
designer's slip: the divider's reset device left open, a proportional segment drawn twice too
large, and register 9 reading the live monitor count.

Every bench finds its operating point with every rail up from the start. The loop deck holds the
divider's clock at one level until t = 0 and seeds the bias lines, since Newton otherwise stalls
between the divider latches' stable states (`doc/notes/loop-operating-point.md`), and the logic
sends its codes as differences from their reset values, so that the operating point already holds
the preset codes (`doc/notes/loop-codes-at-op.md`). A short run with the logic in reset measures
the divided clock's phase and the reference buffer's delay at the detector's inputs, and the main
run places the reference from them. The bank's code drivers are shared by the six bank copies,
which brought the loop to about 9 ms a time point (`doc/notes/dco-shared-drivers.md`).

Newton fails now and then at a divided edge in the detector, for reasons not yet found. Both
loop decks place breakpoints every 5 ps about those edges, under which their runs go through
(`doc/notes/loop-time-step.md`, `doc/notes/settle-time-step.md`). Two sets of decks are run by hand and are not part of the
sign-off: `benches/periphery/` checks the bias cell, reference buffer, detector, converter and
output buffer at each corner, and `benches/behavioural/loop.py` closes the loop on a behavioural
ring, divider and detector around the co-simulated logic, which set the gains of the gears.

## Set-up

Two commands set up a fresh machine of this kind (Debian with ngspice, Verilator, Icarus and the
IHP SG13G2 PDK under `$PDK_ROOT`) and run the project:

| Purpose | Command |
|---|---|
| main job: the whole transistor loop at typical | `make loop` |
| tests: pytest, then the sign-off | `make check` |

`.ci/run` installs what is missing, builds the co-simulation libraries and the Python environment
from source, runs `make check` and prints `signoff/pending`. The figures above come from a clean
clone of the revision "Tests: the loop build's segments follow the band table, and the settle fit
divides the step by five units", run with an empty HOME on 8 cores. Its 658 tests passed, and
`signoff run` took 1,276 s for the benches and 474 s for the three faults, about 31 minutes of
wall time in all. The benches took 132.7 CPU minutes and the faults' reruns 24.8, 157.5 in all,
against the 190 that the architecture allows. That run ended in `SIGNOFF FAIL` for two pending
rows: the stretch row reference_spur, which has no figure and so cannot fail, was listed, and the
model fault was not, although its row fails without it. Both rows were then corrected in
`signoff/pending`, and the run of the corrected revision had not finished when this paragraph was
written. On 2 cores the same work is estimated at about 80 minutes.

The project needs the command `signoff`, which is installed on the machine and is the project's
sign-off. It runs every bench of `signoff/sentry.toml` at the typical, slow and fast corners and
holds each figure to the specification. Only its last line `SIGNOFF PASS` is signed off. `SIGNOFF
OPEN` means that everything that failed stands on `signoff/pending`. The limits are in
`signoff/sentry.limits.toml`, a locked copy that is never edited.

## Layout

| Folder | Contents |
|---|---|
| `analog/` | one SPICE subcircuit a block, and the analog top `pll.sp` |
| `rtl/` | the logic in SystemVerilog, and `cosim.mk`, which builds the co-simulation libraries |
| `benches/` | the sign-off benches: plain ngspice decks, and Python that sweeps, measures and prints |
| `sentry/` | measurement code used by the benches, tested under `tests/` |
| `model/` | the phase-domain model, its block measurements and its cocotb harness around the RTL |
| `tests/` | pytest tests of the measurement code, the model and the logic; their own inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, design notes and plots |
