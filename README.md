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

Every figure comes from the schematic (no block is drawn yet), from `signoff sim
signoff/sentry.toml BENCH --corner C` runs of this revision's benches, at the typical (tt, 2.5 V
and 1.2 V, 27 C), slow (ss, 2.375 V and 1.14 V, 125 C) and fast (ff, 2.625 V and 1.26 V, -40 C)
corners. Random jitter and the model's rows are not estimated yet.

| Whole transistor loop (`loop`, tt, N = 31) | Limit | Figure |
|---|---|---|
| phase error at the first comparison (ps) | at least 50 | 61.4 |
| largest phase error at the detector, last 20 cycles (ps) | at most 15 | 10.9 |
| mean frequency error, last 20 cycles (ppm) | at most 150 | 5.0 |
| power from both rails at 3.1 GHz (mW) | at most 50 | 39.4 |
| preset's frequency error before the loop acts (ppm) | | 44.4 |
| reference buffer's delay to the detector (ps) | | 563 |
| CPU minutes | 20 (architecture) | 16.8 (16.5 in CI) |

The loop starts from the preset codes (band 8, fine 129) in the last acquisition gear, with the
reference placed 62 ps ahead of the first compared divided edge at the detector's inputs, and
settles in about 20 cycles to a limit cycle of about 8 ps either side of -1.5 ps
(`doc/plots/lock_transient.png`). The first landing's run did not lock
(`doc/plots/lock_transient_first_run.png`).

| Oscillator bench (`dco`) | Limit | tt | ss | ff |
|---|---|---|---|---|
| band 0, fine 0 (GHz) | at least 3.1 | 4.046 | 3.232 | 5.066 |
| band 63, fine 255 (GHz) | at most 1.6 | 1.148 | 0.917 | 1.461 |
| least overlap of adjacent bands (% of a band) | at least 10 | 35.4 | 27.3 | 42.5 |
| least fine span (coarse steps) | at least 1.2 | 1.51 | 1.33 | 1.68 |
| peak voltage on a bank lv device (V) | at most 1.32 | 1.222 | 1.166 | 1.281 |
| fine LSB (ppm), band 0 / 31 / 63 | | 254 / 135 / 85 | 233 / 123 / 76 | 269 / 148 / 94 |
| proportional step, one unit (ppm), band 0 / 63 | | 28.1 / 12.1 | 25.1 / 9.5 | 32.3 / 12.6 |
| band hop 32 to 31, settled within 100 ppm (ns) | | 75 | 88 | 62 |
| supply sensitivity near 3.1 GHz (MHz/V) | | 9.9 | 13.8 | 1.6 |
| CPU minutes | 8 (architecture) | 5.4 | 6.1 | 6.6 |

| Divider bench (`divider`) | Limit | tt | ss | ff |
|---|---|---|---|---|
| ratios 16 to 31 correct at 3.4 GHz | 16 | 16 | 16 | 16 |
| delay, input edge to divided edge (ps) | | 26.0 | 35.2 | 19.7 |
| current at 3.1 GHz, N = 31 (mA) | | 5.86 | 5.43 | 6.42 |
| CPU minutes | 4 (architecture) | 3.0 | 3.3 | 3.8 |

| Settling run (`settle`, behavioural ring and divider fitted at the corner) | Limit | tt | ss | ff |
|---|---|---|---|---|
| phase error at the first comparison (ps) | at least 50 | 75.3 | 74.7 | 75.8 |
| largest phase error, last 20 cycles (ps) | at most 15 | 12.3 | 14.1 | 10.0 |
| mean frequency error, last 20 cycles (ppm) | at most 150 | 14.0 | 0.8 | 44.6 |
| detector offset (ps) | under 5 (review) | 3.0 | 2.6 | 3.2 |
| reference buffer's delay to the detector (ps) | | 563 | 799 | 428 |
| CPU minutes | 6 (architecture) | 4.8 | 4.2 | 4.8 |

The detector's offset depends on the divided clock's edge. The detector's own deck, with a CML
stage for the divided clock, gives 0.5, 4.0 and -0.4 ps, the settling run's behavioural divided
clock gives about 3 ps, and the whole transistor loop settles about 1.5 ps from zero.

The logic's reset test in Icarus (`reset`) finds no unknown output over 1,604 checks in and
after reset, through the band search and into the loop. Rows that are not met, and every part
of the specification that is not built yet, stand in `signoff/pending`, which CI prints.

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
| `dco` | 64 bands at fine 0 and 255, fine LSB, proportional steps, supply sensitivity, a band hop, lv stress with both supply ramps; decks in `benches/dco/` | tt, ss, ff | 5.4 to 6.6 |
| `divider` | every N from 16 to 31 at 3.4 GHz, three periods each, delay and current at 3.1 GHz; deck in `benches/divider/` | tt, ss, ff | 3.0 to 3.8 |
| `loop` | whole transistor loop with the co-simulated logic at N = 31 from the preset codes in the last acquisition gear, 62 ps at the first comparison, 60 reference cycles; deck in `benches/loop/` | tt | 16.8 |
| `settle` | behavioural ring and divider fitted at the corner, transistor bias, reference buffer, detector and converter, co-simulated logic with the divided clock, 100 reference cycles; decks in `benches/settle/` | tt, ss, ff | 4.2 to 4.8 |
| `reset` | the logic in Icarus, counting unknown outputs in and after reset | none | under 0.1 |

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
from source, runs `make check` and prints `signoff/pending`. On a clean clone of the revision
before this paragraph was written (which differs from it only in this README, the text of one
pending row and the removal of a stray hand-run deck), run with an empty HOME on 8 cores, it took
1,109 s of wall time and ended in `SIGNOFF OPEN` with every failed row on the pending list. Its
benches took 61.5 CPU minutes: dco 5.7, 7.5 and 7.2 (tt, ss, ff), divider 3.1, 2.9 and 3.7,
settle 5.0, 4.6 and 5.3, loop 16.5, and the reset test under 0.01. Their figures were those in
the tables above, to the last digit shown. On 2 cores the same work is estimated at about 35
minutes.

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
| `tests/` | pytest tests of the measurement code and the logic; their own inputs in `tests/cases/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, design notes and plots |
