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

Every figure comes from the schematic (no block is drawn yet) through `signoff run
signoff/sentry.toml` in a clean clone of this revision, at the typical (tt, 2.5 V and 1.2 V,
27 C), slow (ss, 2.375 V and 1.14 V, 125 C) and fast (ff, 2.625 V and 1.26 V, -40 C) corners.
Random jitter and the model's rows are not estimated yet.

| Whole transistor loop (`loop`, tt, N = 31) | Limit | First run | Current bench |
|---|---|---|---|
| phase error at the first comparison (ps) | at least 50 | 482 | not finished |
| largest phase error, last 20 cycles (ps) | at most 15 | 624 | not finished |
| mean frequency error, last 20 cycles (ppm) | at most 150 | 2,292 | not finished |
| power from both rails at 3.1 GHz (mW) | at most 50 | 39.6 | not finished |
| CPU minutes | | 54.6 | about 60, estimated |

The first run released the logic at 1 ns, while the bank still settled from the oscillator's
rail ramp, and did not lock (`doc/plots/lock_transient_first_run.png`,
`doc/notes/loop-bank-settling.md`). The current bench holds the logic in reset until 120 ns and
starts the loop 80 ps late from there. Its run had not finished when this revision was made.

| Oscillator bench (`dco`) | Limit | tt | ss | ff |
|---|---|---|---|---|
| band 0, fine 0 (GHz) | at least 3.1 | 4.288 | 3.406 | 5.410 |
| band 63, fine 255 (GHz) | at most 1.6 | 1.148 | 0.918 | 1.461 |
| least overlap of adjacent bands (% of a band) | at least 10 | 33.9 | 25.4 | 40.7 |
| least fine span (coarse steps) | at least 1.2 | 1.47 | 1.31 | 1.65 |
| peak voltage on a bank lv device (V) | at most 1.32 | 1.241 | 1.183 | 1.301 |
| fine LSB (ppm), bands 0 to 63 | | 249 to 83 | | |
| proportional step, one unit (ppm), bands 0 to 63 | | 23.9 to 11.5 | | |
| supply sensitivity near 3.1 GHz (MHz/V) | | 12.3 | 15.3 | 3.0 |
| oscillator current (mA) | | 5.03 | 4.64 | 5.51 |
| preset for N = 31 (band, fine) | | 10, 76 | 2, 140 | 19, 103 |

| Divider bench (`divider`) | Limit | tt | ss | ff |
|---|---|---|---|---|
| ratios 16 to 31 correct at 3.4 GHz | 16 | 16 | 16 | 16 |
| delay, input edge to divided edge (ps) | | 25.9 | 35.1 | 19.7 |
| current at 3.1 GHz, N = 31 (mA) | | 5.89 | 5.46 | 6.45 |

The logic's reset test in Icarus (`reset`) finds no unknown output among 32 output bits over
304 checks in and after reset. Rows that are not met, and every part of the specification that
is not built yet, stand in `signoff/pending`, which CI prints.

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

The ring and the divider have their own 2.5 V pin. The loop testbench holds it at 0 V while the
operating point is found and ramps it in 0.5 ns, because the operating point stalls between the
divider latches' stable states (see `doc/notes/loop-operating-point.md`).

## Testbenches

| Bench | What it runs | Corners | CPU minutes a run |
|---|---|---|---|
| `dco` | 64 bands at fine 0 and 255, fine LSB, proportional step, supply sensitivity, lv stress with both supply ramps | tt, ss, ff | 31 (tt), 36 (ff), 41 (ss) |
| `divider` | every N from 16 to 31 at 3.4 GHz, delay and current at 3.1 GHz | tt, ss, ff | 10 to 11, in two ngspice runs |
| `loop` | whole transistor loop with the co-simulated logic at N = 31 from the preset codes in the last acquisition gear, 80 ps late at the first comparison, 60 reference cycles | tt | 55 (first run), about 60 now |
| `settle` | behavioural ring and divider fitted at the corner, transistor bias, reference buffer, detector and converter, co-simulated logic, 100 reference cycles | tt, ss, ff | about 10, stops early (pending) |
| `reset` | the logic in Icarus, counting unknown outputs in and after reset | none | under 0.1 |

Two sets of decks are run by hand and are not part of the sign-off yet: `benches/periphery/`
checks the bias cell, reference buffer, detector, converter and output buffer at each corner,
and `benches/behavioural/loop.py` closes the loop on a behavioural ring, divider and detector
around the co-simulated logic, which set the gains of the gears.

The loop bench spends its time in the transistor models. At 50 steps a ring cycle a run of
600 ns needs about 93,000 time points, and each costs about 35 ms for the 384 bank devices, the
divider's HBTs and the PSP models of the bias and tails.

## Set-up

Two commands set up a fresh machine of this kind (Debian with ngspice, Verilator, Icarus and the
IHP SG13G2 PDK under `$PDK_ROOT`) and run the project:

| Purpose | Command |
|---|---|
| main job: the whole transistor loop at typical | `make loop` |
| tests: pytest, then the sign-off | `make check` |

`.ci/run` installs what is missing, builds the co-simulation libraries and the Python environment
from source, runs `make check` and prints `signoff/pending`. No whole `.ci/run` was completed
while this revision was made: one run on a clean clone finished every bench but the loop, which
was then changed. From the benches' own times the wall time on 8 cores is set by the loop bench
(about 60 CPU minutes, single-threaded), with the three dco runs (31 to 41 minutes) and the rest
beside it, so about 70 minutes are expected.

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
| `benches/` | the sign-off benches (Python command benches writing ngspice decks) |
| `sentry/` | measurement code used by the benches, tested under `tests/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, design notes and plots |
