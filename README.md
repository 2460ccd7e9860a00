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

The first 2/3 cell of the divider is drawn (`layout/div23_first.py`), and every transistor bench
simulates its extracted netlist in place of its schematic; every other block is simulated from its
schematic. So every transistor figure below comes from the schematic with the first cell from its
layout, the first cell's own table comes from its layout alone, and the model's figures come from
the phase-domain model fitted to block measurements made in the same bench at that corner. The
figures come from the benches of `signoff/sentry.toml` and `signoff/div23_first.toml` run by
`signoff run` in the clean-clone CI run described under Set-up, at the typical (tt, 2.5 V and
1.2 V, 27 C), slow (ss, 2.375 V and 1.14 V, 125 C) and fast (ff, 2.625 V and 1.26 V, -40 C)
corners. Jitter figures are estimates from simulated sensitivities and device noise, with the
reference taken as -150 dBc/Hz flat. `doc/datasheet.rst` is the integrator's manual: pins, modes,
registers, start-up, area and power.

| Whole transistor loop (`loop`, N = 31) | Limit | tt | ss | ff |
|---|---|---|---|---|
| phase error at the first comparison (ps) | at least 50 | 61.7 | 62.0 | 61.9 |
| largest phase error at the detector, last 20 cycles (ps) | at most 15 | 10.29 | 13.32 | 9.60 |
| mean frequency error, last 20 cycles (ppm) | at most 150 | 48.4 | 7.9 | 15.4 |
| power from both rails at 3.1 GHz (mW) | at most 50 at tt | 39.4 | 34.5 | 45.3 |
| model against transistors, cycles to a quarter of the start error (%) | the row asks for a phase step in tracking | 45.8, not that row | | |
| cycles to a quarter of the start error, transistors / model | | 18.7 / 27.2 | | |
| preset codes (band, fine), from the oscillator bench at the corner | | 8, 131 | 0, 171 | 18, 58 |
| preset's frequency error after the ring's start-up (ppm) | | -471 | -88 | -351 |
| reference buffer's delay to the detector (ps) | | 563 | 800 | 427 |
| CPU minutes | 22, 10, 16 (architecture) | 16.3 | 11.6 | 20.0 |

Each corner starts from the preset codes that the oscillator bench prints for 3.1 GHz at that
corner (`preset_band_n31`, `preset_fine_n31`), in the last acquisition gear, with the reference
placed 62 ps ahead of the first compared divided edge at the detector's inputs, and runs 42
reference cycles. The presets are built into the loop's co-simulation libraries (`rtl/cosim.mk`).
The model starts from the same codes on its own fitted ring and takes nothing from the loop run,
which is why it needs more cycles. The run never reaches the tracking gear, so its lock figures are
the last acquisition gear's limit cycle. The specification's rows of lock at every corner and
model_agreement ask for cycles in the tracking gear, which no transistor run has shown
(`signoff/pending`, loop_tracking and model_agreement). Hand runs of the same deck
at N = 16 and N = 23 at tt with the present segments and presets also locked, at 12.6 ps both, the
run at N = 16 with gmin raised to 1e-11 (`doc/notes/loop-other-ratios.md`).
`doc/plots/lock_transient.png` shows the run at tt of the clean-clone CI run of revision 0951957,
whose loop figures are those of the table.

| Five cycles each way on transistors, started at the lock codes (`lockstep`, N = 31) | Aim | tt | ss | ff |
|---|---|---|---|---|
| divided periods that are not N ring periods | 0 | 0 | 0 | 0 |
| corrections against the decision | 0 | 0 | 0 | 0 |
| model against transistors, step of one decision (%) | at most 20 | 9.5 | 7.1 | 7.8 |
| step of one decision, transistors / model (ppm) | | 143 / 158 | 155 / 167 | 155 / 168 |
| detector offset, detector clocked by the divider (ps) | under 5 (review) | 0.42 | -1.66 | 1.49 |
| whole deck's ring against the model's ring, same codes (ppm) | under 150 (aim) | 475 | -201 | -4,009 |
| CPU minutes | retired (architecture) | 7.6 | 6.6 | 9.7 |

The specification reads the count, the sign and the step of one decision from the whole loop's
tracking cycles (rows tracking_count, tracking_sign and tracking_step_model), which no transistor
run has yet; these figures are the lockstep bench's own, from the clean-clone CI run of revision
fba055f (schematic, first cell from its layout), which the run of 3629b71 repeated in all but its
CPU minutes, and they judge no row (`signoff/pending`).

| Supply ripple on the whole loop (`ripple`, tt) | Limit | Figure |
|---|---|---|
| peak-to-peak output time-interval error, 10 mVpp at 20 MHz on the 2.5 V rails (ps) | at most 25 | 16.6, not in lock |
| mean frequency error over the run (ppm) | | -164 |
| CPU minutes | 13 (architecture) | 11.5 |

The run starts from the model's codes and is not in lock. Its mean frequency error of -164 ppm
is a ramp of about 16 ps over its 100 ns, so 16.6 ps is no figure of the locked loop. In the last
acquisition gear, which tracking returns to with lock held, the output's peak-to-peak error under
this ripple is above 25 ps, most of it that gear's own limit cycle, which is present without the
ripple. The row stands on `signoff/pending` (supply_jitter_after_lock).

| Oscillator bench (`dco`) | Limit | tt | ss | ff |
|---|---|---|---|---|
| band 0, fine 0 (GHz) | at least 3.1 | 4.05 | 3.24 | 5.07 |
| band 63, fine 255 (GHz) | at most 1.6 | 1.15 | 0.92 | 1.46 |
| least overlap of adjacent bands (% of a band) | at least 10 | 36.2 | 27.3 | 42.5 |
| least fine span (coarse steps) | at least 1.2 | 1.53 | 1.34 | 1.72 |
| peak voltage on a bank lv device (V) | at most 1.32 | 1.22 | 1.17 | 1.28 |
| one proportional unit (ppm), band 0 / 32 / 63 | | 34.7 / 22.9 / 13.9 | 33.8 / 18.6 / 12.5 | 37.1 / 22.4 / 14.4 |
| preset for 3.1 GHz (band, fine) and its error (ppm) | | 8, 131, -109 | 0, 171, -13 | 18, 58, -60 |
| band hop 32 to 31, settled within 100 ppm (ns) | | 75.4 | 88.1 | 64.2 |
| model's ring against the bench's full table, worst (ppm) | under 500 (aim) | 11,632 | 12,647 | 11,900 |
| ring at half the step against the step, N = 31 codes (ppm) | under 100 (aim) | 1,105 | 978 | 1,255 |
| CPU minutes | 5 (architecture) | 6.7 | 7.5 | 8.5 |

The proportional varactor is four binary segments of 1, 2, 4 and 8 units. The logic reads its
code from a table by the ratio and the band's upper four bits, generated by `model/segments.py`
from the oscillator bench at the three corners and the model's bandwidth, and the upper four bits
of the GAIN register override it when not zero (`doc/notes/prop-segment-table.md`). The oscillator bench loads the
ring's taps with stand-in followers of the divider, retimer and output buffer. The presets are
read off runs about a first guess from the band table, because the fine code bows below a straight
line between its rails (`doc/notes/dco-preset-bow.md`).

| Divider bench (`divider`, loaded by the detector and the converter), first cell from its layout | Limit | tt | ss | ff |
|---|---|---|---|---|
| ratios 16 to 31 correct at 3.4 GHz | 16 | 16 | 16 | 16 |
| delay, input edge to divided edge (ps) | | 27.0 | 36.7 | 20.3 |
| current of the divider at 3.1 GHz (mA) | | 5.87 | 5.44 | 6.44 |
| CPU minutes | 2.5 (architecture) | 2.47 | 2.22 | 3.38 |

With the first cell from its schematic, the CI run of revision 24a0277 gave 27.0, 36.6 and
20.3 ps.

| First 2/3 cell alone (`first_cell` of `signoff/div23_first.toml`, extracted layout) | Limit | tt | ss | ff |
|---|---|---|---|---|
| highest input frequency dividing by 2 and by 3 with every edge in place (GHz) | at least 4.5 | 15.0 | 11.5 | 16.0, the top of the search |
| CPU minutes | | 0.99 | 1.17 | 1.19 |

| First 2/3 cell, drawn | Figure |
|---|---|
| area, div23_first.area_um2 (um2) | 5,139.6 (101.78 x 50.50 um) |
| wiring capacitance of the extraction, div23_first.wiring_fF (fF) | 227.7 |
| DRC (kit's KLayout deck) and LVS (Magic and Netgen) | clean, match |

The cell is fed like the ring's divider tap (760 ohm, 300 mV) and loaded by the second cell's
input, in two halves that divide by 2 and by 3. The search narrows on a 0.5 GHz grid from 3 to
16 GHz, and the figure is the highest tried frequency at which both halves pass, with every lower
tried frequency passing. Its figures come from `signoff run signoff/div23_first.toml` in the
same CI run. The area and the wiring capacitance come from `signoff run signoff/div23_first.toml`.
`doc/plots/div23_first_layout.png` shows the layout, drawn from the GDS by the layout script.

| Output buffer (`outbuf`, ring tap and buffer at 3.1 GHz, 50 fF a side, 10 mismatch samples) | Limit | tt | ss | ff |
|---|---|---|---|---|
| duty cycle at the differential crossing, worst sample (%) | 45 to 55 | 48.2 to 52.3 | 47.8 to 52.7 | 48.5 to 51.9 |
| CPU minutes, all samples | 0.2 a sample (architecture) | 1.46 | 1.56 | 2.05 |

| Settling run (`settle`, behavioural ring and divider fitted at the corner) | Limit | tt | ss | ff |
|---|---|---|---|---|
| phase error at the first comparison (ps) | at least 50 | 75.0 | 74.3 | 75.0 |
| largest phase error, last 20 cycles (ps) | at most 15 | 9.84 | 14.60 | 7.86 |
| mean frequency error, last 20 cycles (ppm) | at most 150 | 43.5 | 43.2 | 5.8 |
| segment code and step of a decision (ppm) | | 5, 161 | 5, 166 | 6, 169 |
| detector offset (ps) | under 5 (review) | 3.24 | 1.55 | 3.30 |
| CPU minutes | 5 (architecture) | 6.39 | 5.95 | 6.49 |

| Phase-domain model (`model`) | Limit | tt | ss | ff |
|---|---|---|---|---|
| cold start, reset to lock, worst of N = 16 to 31 (us) | at most 25 | 21.1 | 20.5 | 19.9 |
| divider's top above the ring's top (%), a lower bound | at least 5 | 159 | 179 | 107 |
| integrated jitter 10 kHz to 50 MHz, worst N (ps, estimate) | at most 10 (stretch 7) | 4.42 | 4.87 | 4.14 |
| tracking bandwidth, N = 16 to 31 (MHz) | 2 to 4.5 | 2.36 to 3.87 | 2.19 to 2.96 | 2.36 to 3.50 |
| ratios that fail to lock or hold lock | 0 (own row) | 0 | 0 | 0 |
| upsets after a 2 mV step, under 10 mVpp at 100 kHz, and over a drift across a band | 0 (own rows) | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |
| CPU minutes | 6 (architecture) | 6.59 | 8.13 | 8.05 |

| Jitter by source at the worst N (`model`, ps rms, estimates from simulated sensitivities and device noise) | tt | ss | ff |
|---|---|---|---|
| ring's own devices | 2.76 | 3.08 | 2.84 |
| bias line into the ring's tails | 1.96 | 2.76 | 1.64 |
| bang-bang limit cycle | 1.20 | 1.25 | 1.08 |
| reference (-150 dBc/Hz flat) | 0.15 | 0.13 | 0.14 |
| reference buffer | 0.06 | 0.11 | 0.04 |
| detector clock path | 0.05 | 0.05 | 0.04 |
| divider retimer | 0.04 | 0.04 | 0.03 |
| worst N | 27 | 29 | 24 |
| root sum of squares / the run's own figure | 3.59 / 4.42 | 4.33 / 4.87 | 3.46 / 4.14 |

The split by source is first-order at each run's own tracking gain, so its sum lies under the
run's figure (`doc/notes/model-jitter-sources.md`). `doc/plots/phase_noise.png` shows phase noise
by source at tt from the model bench of the clean-clone CI run of revision 0951957. The model's reference spur is not estimated, because the model has no
disturbance within a reference cycle. The divider's top is a lower bound, since every trial up to
10.5 GHz passed.

| Logic bench (`logic`, RTL in Verilator around the model's loop) | Limit | Figure |
|---|---|---|
| failed checks | 0 | 2 |
| a calibration that cannot succeed sets cal_fail | at least 1 | 1 |
| worst error of the monitor's frequency read (%) | at most 0.5 | 0.11 |
| reference periods from the last reference edge to alarm_ref | at most 16 | 13.7 |
| reference periods from 2 % off to alarm_freq, worst sign | at most 1,100 | 736 |
| alarms while locked | 0 | 0 |
| CPU minutes | 1.5 (architecture) | 1.11 |

| Logic through the flow (`flow`, kit's stock OpenROAD flow, sg13g2 cells at 1.2 V) | Limit | Figure |
|---|---|---|
| violations after detailed routing | 0 | 0 |
| on-chip variation derate, read back from the timing (%) | at least 5 | 5 |
| setup and hold slack, slow library (1.08 V, 125 C), extracted wires (ns) | at least 0 | 0.51, 0.27 |
| setup and hold slack, fast library (1.32 V, -40 C), extracted wires (ns) | at least 0 | 2.07, 0.11 |
| logic power at the typical library, both clocks at 100 MHz (mW) | at most 3 (stretch) | 3.51 |
| placed cell area (um2) and die (um) | | 59,737 and 424 x 424 |
| power from both rails with the logic (mW) | at most 50 | 42.9 |
| CPU minutes | 11 (architecture) | 11.1 |

The flow constrains the reference at 100 MHz and the divided clock at 3.15 ns, the ring's top at
the fast corner (5.07 GHz) over 16. The monitor's half-rate clock is an enable on the divided clock
and is timed at the full rate. The crossings between the two clocks, Gray counts and toggles into
two-flop synchronisers and one word under a handshake, are held within the divided period with
no hold check across them. The first runs missed setup at the slow corner on the loop filter's
half-cycle path from the falling-edge decision and on the monitor's count, which the RTL now
avoids without changing the loop's behaviour (`doc/notes/logic-flow-timing.md`). The logic's
power misses its stretch row: the stock clock tree of 16x buffers drew 2.3 of 5.0 mW, and with 4x
buffers the tree draws about 0.84 mW and the flip-flops' own clock power, 2.3 mW of the 3.51,
is what remains over the row. Two runs of the same configuration gave the same slack, area and power.

The logic bench's ring table is generated from a dco run at tt by `benches/logic/ring_table.py`
(`make ring-table`). The one failed check is a cold start on a ring with the least fine span that
the specification allows (1.2 bands), which locks at 25.9 us. The logic's reset test in Icarus
(`reset`) finds no unknown output. The blocks' shortest benches were also run at four crossings of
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
| prop_seg0 to prop_seg3 | in | proportional segments of 1, 2, 4 and 8 units |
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
| `dco` | 64 bands at fine 0 and 255, fine LSB, proportional steps at every eighth band, presets read off runs about a first guess, supply sensitivity, the ring at half its step, a band hop, lv stress with both supply ramps, and the model's ring fitted to the bench's own points; decks in `benches/dco/` | tt, ss, ff | 6.7 to 8.5 |
| `divider` | every N from 16 to 31 at 3.4 GHz, one judged period each after its ratio bits change, delay and current at 3.1 GHz, loaded by the real detector and converter with the top level's wires; deck in `benches/divider/` | tt, ss, ff | 2.2 to 3.4 |
| `outbuf` | the ring with its banks, taps and loads at the corner's codes for 3.1 GHz, and the output buffer into 50 fF a side, ten mismatch samples; deck in `benches/outbuf/` | tt, ss, ff | 1.46 to 2.05 for ten samples |
| `loop` | whole transistor loop with the co-simulated logic at N = 31 from the corner's preset codes in the last acquisition gear, 62 ps at the first comparison, 42 reference cycles, and the model from the same start at tt; deck in `benches/loop/` | tt, ss, ff | 11.6 to 20.0 |
| `lockstep` | the model's block measurements (the detector clocked by the divider), then the whole transistor loop started in lock at the model's codes, five cycles with the divided clock held late and five held early; no row reads it, so the sign-off does not run it | tt, ss, ff | 6.6 to 9.7 |
| `ripple` | whole transistor loop started from the model's codes, 10 mVpp at 20 MHz on both 2.5 V rails, 200 steps a ring cycle | tt | 11.5 |
| `settle` | behavioural ring and divider fitted at the corner, transistor bias, reference buffer, detector and converter, co-simulated logic with the divided clock, 100 reference cycles, the ring's proportional step measured at the code of the logic's table; decks in `benches/settle/` | tt, ss, ff | 6.0 to 6.5 |
| `model` | block measurements (ring table, band settling, supply step, charge kicks and `.noise` of the ring, tail sensitivity, `.noise` of the phase path's stages and the bias line, detector sweep clocked by the divider, divider search), the model's fit, and runs of the model around the RTL: cold start and tracking at every N, jitter by source, supply step, 100 kHz ripple and drift; decks in `benches/model/` | tt, ss, ff | 6.6 to 8.1 |
| `logic` | the RTL in Verilator around the model's loop through cocotb: cold starts, starts with a fast divided clock or a dead reference, failed calibrations, lost reference, off-frequency outputs, relocks after an upset, CTRL writes during the search, monitor reads, supply steps, slips, band edges and correction signs | none | 1.11 |
| `reset` | the logic in Icarus, counting unknown outputs in and after reset | none | under 0.1 |
| `flow` | the logic (`pll_ctrl`) through the kit's stock OpenROAD flow with the sg13g2 cells: synthesis, floorplan, placement, clock tree and routing, then slack at the slow and fast corners with the extracted wires and power at the typical corner with both clocks at 100 MHz; files in `flow/` | none | 11.1 |
| `first_cell` (`signoff/div23_first.toml`) | the first 2/3 cell's extracted netlist alone, fed like the ring's divider tap and loaded by the second cell's input, dividing by 2 and by 3, searched from 3 to 16 GHz in three rounds of three trials; deck in `benches/first_cell/` | tt, ss, ff | 1.0 to 1.2 |

The model (`model/`) steps the ring's phase in continuous time between the logic's events and
closes the loop around the RTL through cocotb on Verilator (`model/harness.py`). Its ring is a
capacitance model fitted to the measured table (`model/ring.py`), and its noise comes from the
ring's impulse sensitivity, device noise and the phase path's stages (`model/noise.py`). Four
planted faults, each a patch under `tests/faults/` that signoff applies to a copy, check that the
sign-off catches a designer's slip: the reset device of the divider's later cells with its
collector on the swallow latch's other output, a
proportional segment drawn twice too large, and register 9 reading the live monitor count (in
`signoff/sentry.toml`), and the first cell's reset device drawn with its collector on the wrong
latch output, which LVS catches (in `signoff/div23_first.toml`).

Every transistor run uses trap with chgtol 1e-17, so that truncation control binds on the
femtofarad CML nodes, and a maximum step of a fiftieth of the ring's period, held at 6.45 ps
(a quarter of the divider's and detector's fastest edges) in every deck that holds them
(`sentry.spice.max_step`). No deck places breakpoints for one frequency. The settling run also
needs trtol 1 (`doc/notes/settle-time-step.md`). Trap warps the ring's frequency with the step,
by about 1,000 ppm between a step and half of it, which every bench shares
(`doc/notes/ring-step-control.md`).

Every bench finds its operating point with every rail up from the start. The loop deck holds the
divider's clock at one level until t = 0 and seeds the bias lines, since Newton otherwise stalls
between the divider latches' stable states, and ngspice's gmin stepping then solves it at every
corner (`doc/notes/loop-operating-point.md`). The logic sends its codes as differences from their
reset values, so that the operating point already holds the preset codes
(`doc/notes/loop-codes-at-op.md`). A short run with the logic in reset measures the divided
clock's phase and the reference buffer's delay at the detector's inputs, and the main run places
the reference from them. The bank's code drivers are shared by the six bank copies
(`doc/notes/dco-shared-drivers.md`).

Two sets of decks are run by hand and are not part of the sign-off: `benches/periphery/` checks
the bias cell, reference buffer, detector, converter and output buffer at each corner, and
`benches/behavioural/loop.py` closes the loop on a behavioural ring, divider and detector around
the co-simulated logic, which set the gains of the gears.

## Set-up

Two commands set up a fresh machine of this kind (Debian with ngspice, Verilator, Icarus, KLayout,
Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, and the IHP SG13G2 PDK under
`$PDK_ROOT`) and run the project:

| Purpose | Command |
|---|---|
| main job: the whole transistor loop at typical | `make loop` |
| tests: pytest, then the sign-off | `make check` |

`.ci/run` installs what is missing, builds the co-simulation libraries, the Python environment
and the first cell's layout and extracted netlist from source, runs `make check` (pytest, then
`signoff run` on `signoff/div23_first.toml` and on `signoff/sentry.toml`) and prints
`signoff/pending`. The last clean-clone run, of revision 9a00417 with an empty HOME on 8 cores,
ended in `SIGNOFF PASS` for `signoff/div23_first.toml` and `SIGNOFF OPEN` for
`signoff/sentry.toml`, with 39 of its 44 rows met, the goal total_power_mw met at 42.90 mW and the
three faults caught. The five rows open on `signoff/pending` are model_agreement, logic_bench, and
tracking_count, tracking_sign and tracking_step_model, which the loop bench cannot print until a
transistor run reaches the tracking gear. Its 996 tests passed and one listed miss failed as
expected. `signoff run` took 3,505 s for the benches of `signoff/sentry.toml` and 1,808 s for its
faults, and `.ci/run` 5,642 s in all. The benches took 345.3 CPU minutes (the flow 24.8 of them),
the faults 90.4, and the whole of `.ci/run` 450.5, far above the 180 that the architecture allows
for a 2-core machine (`signoff/pending`, bench_time). On this machine the same decks took 2.2 to
2.4 times the CPU minutes of the clean-clone run of revision fba055f (the loop at tt 38.8 against
16.3, the flow 24.8 against 11.1), whose per-bench CPU minutes the tables give. The sign-off no
longer runs the lockstep bench, since no row reads it. Every figure that both runs printed is
equal, and the transistor benches' figures also equal those of the runs of 7b3d215 and 0951957.
The commits after 9a00417 change only text.

The project needs the command `signoff`, which is installed on the machine and is the project's
sign-off. It runs every bench of `signoff/sentry.toml` at the typical, slow and fast corners and
holds each figure to the specification. Only its last line `SIGNOFF PASS` is signed off. `SIGNOFF
OPEN` means that everything that failed stands on `signoff/pending`. The limits are in
`signoff/sentry.limits.toml`, a locked copy that is never edited.

## Layout

| Folder | Contents |
|---|---|
| `analog/` | one SPICE subcircuit a block, and the analog top `pll.sp` |
| `layout/` | the first 2/3 cell's layout script (KLayout), and `extracted.py`, which writes the netlist that the benches simulate from its extraction |
| `rtl/` | the logic in SystemVerilog, and `cosim.mk`, which builds the co-simulation libraries |
| `flow/` | the logic's configuration, constraints and report script for the kit's stock OpenROAD flow, and a yosys equivalence check of the logic against an earlier revision |
| `benches/` | the sign-off benches: plain ngspice decks, and Python that sweeps, measures and prints |
| `sentry/` | measurement code used by the benches, tested under `tests/` |
| `model/` | the phase-domain model, its block measurements and its cocotb harness around the RTL |
| `tests/` | pytest tests of the measurement code, the model and the logic; their own inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, design notes and plots |
