# Open rows

Every row that `signoff/pending` holds is listed here with its best figure, the attempts made on
it, and what it still needs. Figures come from the clean-clone CI run of revision 7b3d215
(schematic, with the first 2/3 cell from its extracted layout), whose analog and model figures
equal those of revision 0951957, unless a row names another run.

## Rows with three attempts that missed their cause

These rows were called out of reach after three recorded attempts. The review of the loop as
built found the cause of each (M1, M3 and M4), and none of the attempts below addressed it, so
none of the three is out of reach. They stay printed as unmet.

| Row | Best figure | Limit or aim |
|---|---|---|
| model_agreement | not measured on a phase step in tracking; 45.8 % on the start error in the last acquisition gear (18.7 transistor cycles to a quarter, 27.2 on the model), loop bench at tt | at most 20 % |
| ring_step_count | 1,105, 978 and 1,255 ppm at tt, ss and ff, dco bench | under 100 ppm (aim) |
| model_ring_bank | 11,632, 12,647 and 11,900 ppm at tt, ss and ff, dco bench | under 500 ppm (aim) |

**model_agreement.** The model runs its own ring, fitted to the ring-alone runs, from the build's
preset codes, and takes nothing from the loop run that it is compared with. The whole loop's ring
runs 475 ppm from the model's at the same codes at tt (lockstep bench, ring_offset_ppm), and the
loop's preset sits 471 ppm slow after the ring's start-up, so the two loops start from different
frequency errors and turn round at different cycles. The attempts were (1) the model's ring scaled
to the transistor loop's preset frequency, dropped because it took a parameter from the run it is
compared with, (2) that preset frequency read after the ring's start-up drift, which gave 18.75 %
on the schematic in one run and did not hold, and (3) the present comparison with the quarter
crossing interpolated (`doc/notes/model-agreement.md`). The cause is that the model's ring starts
from another frequency error than the loop's -471 ppm, through the bank form, the table read while
the ring still settles, the taps' load and the step. The row now compares the two on a phase step with both
loops locked in tracking, each at its own codes, which needs the whole loop in tracking on
transistors.

**ring_step_count.** Trap integration warps a ring's frequency with the time step, by about
1,000 ppm between the sweep's step and half of it. The attempts were (1) chgtol 1e-17, which every
bench now takes, (2) trtol 3, 2 and 1, which moved the ring by 344, 236 and 69 ppm on halving at
up to 1.7 times the CPU time of every ring run, and (3) gear integration, which moved it by 901 ppm
(`doc/notes/ring-step-control.md`). Every bench shares the step rule, so the loop locks the ring to
the reference whatever the error is, and the error moves the band table only. The cause is an
error that goes as kappa (f h)^2 with one kappa a corner, so the value extrapolated from the
sweep's step and its half is the figure to correct, and halving is the wrong test once truncation
control binds. The row needs each corner's kappa from the bench's own half-step run and every
table value corrected.

**model_ring_bank.** The model's ring is a polynomial in the band code fitted to five bands,
because each band bit's period step grows by 12 to 42 % with the rest of the code. The attempts
were (1) six binary weights, about 27,000 ppm off, (2) the weights with a polynomial of up to the
fourth power, 1,634 ppm with every band fitted, and (3) the weights with a cubic in their sum,
4,581 ppm (`doc/notes/model-ring-bank-form.md`). The cause is each bit's capacitance acting
through its switch, C / (1 + (2 pi tau / T)^2) solved with the period, with a bias offset by the
number of bits on, a form the model does not have. The row needs it fitted to at least
20 measured bands, every carry among them.

## Open with fewer than three attempts

| Row | Best figure | Attempts so far | What it needs |
|---|---|---|---|
| tracking_count, tracking_sign, tracking_step_model | not measured: no transistor run of the whole loop reaches the tracking gear; the lockstep bench's ten cycles at the lock codes read 0, 0 and 9.5 % at tt | 0 | the whole loop settled in the last acquisition gear, then a register write to tracking (W2) |
| loop_tracking | lock rows met at 10.29, 13.32 and 9.60 ps over the last 20 cycles in the last acquisition gear, not in tracking | 0 | as above |
| supply_jitter_after_lock | 16.6 ps on a run not in lock (-164 ppm); above 25 ps in the last acquisition gear | 0 | ripple applied after lock in tracking (W1) |
| review_loop_as_built | G1 to G4, W1 to W5, M1 to M4 and K1 to K3 not repaired | 0 | the repairs of the review of the loop as built |
| logic_bench | two of 300 checks fail in the CI run of fba055f: a ring with the least fine span locks at cycle 2,596 against 2,500, and a start with a 175 MHz divided clock at cycle 2,634, both through a band kept slow on a search tie | 2 (`doc/notes/logic-acquisition-slips.md`, `doc/notes/logic-rail-hop.md`) | the raised start code after a search tie of the second review (A3 and H1) |
| bench_time | 450.5 CPU minutes for the whole `.ci/run` of the CI run of 9a00417 on this machine, 2.2 to 2.4 times the same decks' figures in the run of fba055f (213.3), against 180 | 1 (shared operating points, shorter lockstep holds) | the flow's router passes, and lockstep, loop, model and settle brought within their budgets |
| bank_settling | a band hop settles within 100 ppm in 75, 88 and 64 ns at tt, ss and ff against the search's 40 ns wait | 0 | the 30 kohm bias resistors with one shared follower (D2 of the second review) |
| ref_buf_excursion | xref.y reaches -0.31 V and refp and refn rise above vdd at every reference edge | 0 | the level shifter's redesign (D4) |
| tracking_return | 2 returns across 16 locked runs of the logic bench, 98.6 % of cycles in tracking | 1 (`doc/notes/logic-tracking-return.md`) | the cause of the returns in lock, with the second review's logic repairs |
| bbpd_power | 0.93 to 1.15 mA against the 0.8 mA budget | 1 (the four-unit master) | a smaller master at the cost of its regeneration time |
| divider_fmax | a lower bound: every trial up to 10.5 GHz passed at tt, ss and ff | 1 | a search above 10.5 GHz in the model bench |
| hbt_self_heating | the bbpd deck finds no operating point at ff with self-heating on | 1 | a start-up for that deck |
| loop_start_corners, loop_time_step | the whole loop needs gmin stepping and its settling run trtol 1 | 3 on the time step, 1 on the operating point | the cause of the settling run's collapsed step |
| settle_margin | lock_corners met at 9.84, 14.60 and 7.86 ps at tt, ss and ff | 2 | a detector offset near the whole loop's in the settling run |
| ring_fit_offset | 475, -201 and -4,009 ppm at tt, ss and ff (lockstep bench) against 150 | 2 | the ring-alone runs with the real taps' loads |
| reference_spur_model | no figure | 0 | a disturbance within a reference cycle in the model |
| corner_crossings | misses at the crossings listed in `doc/crossings.md` | 1 | a rerun after the second review's repairs |
| prop_step, logic_architecture, model | departures from the plan, each with its note | | a design review of the change |
| review_built_design | A1, A3, D2, D4, D7 to D10 and H1 not repaired (A2, A4 and H2 are, in fba055f) | | the repairs of the second review |

The flow's rows (flow_routed, flow_derate and the four slack rows) and the goal total_power_mw
(42.90 mW) are met in the CI runs of 7b3d215 and fba055f. The stretch row logic_power is printed
at 3.51 mW in fba055f (3.47 mW in 7b3d215, before the review repairs)
against 3. Three clock trees were tried: the stock one on 16x buffers gave 4.98 mW, 4x buffers
3.47 mW (the configuration, in 7b3d215), and 2x buffers 3.26 mW with every slack still positive (a `make` run
of the flow with CTS_BUF_LIST = sg13g2_buf_2, not adopted). The flip-flops' own clock power,
2.3 mW, is what remains over the row, and only clock gating of the registers that hold still
would remove it.
