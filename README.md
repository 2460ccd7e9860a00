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

RESULTS

## Set-up

Two commands set up a fresh machine of this kind (Debian with ngspice, Verilator, Icarus and the
IHP SG13G2 PDK under `$PDK_ROOT`) and run the project:

| Purpose | Command |
|---|---|
| main job: the whole transistor loop at typical | `make loop` |
| tests: pytest, then the sign-off | `make check` |

`.ci/run` installs what is missing, builds the co-simulation libraries and the Python environment
from source, runs `make check` and prints `signoff/pending`.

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
