Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and were given only the
requirements and the plan. Each worked concrete cases through it by hand and reported only faults
with a failing case. The plan was then fixed. A second reading of the plan added cases S1 to S4, a review of the
revised logic added L1 to L5, a review of the first landing added V1 to V7, and a review of
the built design added A2, A4, A5, D1, D3, D5, D6 and H2 among others that are not repaired yet.
A review of the loop as built found G1 to G4, W1 to W5, M1 to M4 and K1 to K3, none repaired yet,
and the specification's rows now read lock, the count, the sign and the step of one decision from
the whole loop's tracking cycles.
The table gives each case, its severity, the fix, and the test or run that covers it now. Where
nothing covers a case yet, the table says so, and the part stands on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The proportional path had the wrong sign. A high decision (divided clock late) switched
       capacitance in and lowered f, so a clock 5 ps late became 1.5 ps later every cycle.
     - breaks every lock row
     - One polarity throughout. A higher code adds capacitance and lowers f. The detector's
       complementary output switches the proportional capacitance, so a late divided clock removes
       it, and the integral subtracts on a high decision.
     - The ``loop`` bench (rows lock_typical and lock_frequency) settles only with the right sign.
       The ``lockstep`` bench (figure wrong_corrections) holds the divided clock 35 ps late and
       early for ten cycles on transistors at every corner and counts corrections against the
       decision. Row tracking_sign, read from the whole loop's tracking cycles, is pending. The
       ``logic`` bench checks the sign of every correction around the model.
   * - R2
     - Fine and proportional units lie far below one cap_cmim. A node of about 230 fF at band 0
       needs a fine LSB near 50 aF and a proportional step near 7 aF, against about 1.9 fF for the
       smallest cap_cmim, which would step f by 0.8 %.
     - breaks jitter, lock and bandwidth
     - The fine and proportional units are switched on an attenuating node, and the fixed load
       they add is counted in the range.
     - ``dco`` bench (rows fine_span and band_overlap, figures fine_lsb_ppm and prop_step_ppm).
       The fine LSB lies at 85 to 254 ppm at typical. ``lockstep`` (figure model_error_pct)
       compares the transistor loop's step for one decision with the model's; row
       tracking_step_model, read from the whole loop's tracking cycles, is pending. The proportional step's
       spread over the bands stands on the pending list (V4).
   * - R3
     - The bandwidth lay far above 3 MHz. With 1 to 1.4 ps of jitter at the detector, a 1 ps
       proportional step gives 8 to 12 MHz.
     - breaks tracking_bandwidth
     - The proportional step is about 0.3 ps (30 ppm). The model solves detector jitter and
       bandwidth together.
     - ``model`` bench (row tracking_bandwidth). With the ring's measured noise the joint solution
       lies far below 3 MHz, and the step must grow (see V4 and the pending list).
   * - R4
     - Acquisition overshot and was slow. Kp of 4 and Ki of 1 LSB against a residual of half a
       coarse step swung the code past 255 and hopped bands back and forth.
     - breaks cold_start
     - The acquisition integral, as a share of f a cycle, exceeds twice the square of the largest
       residual, and the gains are halved in steps down to tracking. A band hops only after 64
       one-sided decisions on a rail. The last two search steps count over 256 cycles.
     - Gears are built in the loop filter and run in the ``loop`` bench (last acquisition step).
       ``model`` bench (row cold_start, N = 16 and 31 at every corner, every other N as well) and
       the ``logic`` bench's cold starts at N = 16, 23 and 31.
   * - R5
     - A gear change tripped loss of lock. Acquisition hands over an integer code up to one LSB off,
       which gives 58 to 113 equal decisions against a limit of 32.
     - breaks cold_start and the logic bench
     - At a gear change the integral is loaded with the mean fine code of the last 64 cycles,
       fraction included. The run limit is 256, held off for 256 cycles after a gear change.
     - The mean load is built in the loop filter. The ``logic`` bench's cold starts pass through
       every gear change with lock held, and ``tests/test_rtl.py`` covers the lock detector.
   * - R6
     - The frequency alarm was blind after an automatic relock and false after the first lock.
     - breaks monitor_off_frequency and monitor_quiet
     - The alarm is armed at the first lock by starting a new window. Only a register calibration
       disarms it. The alarm is raised as soon as a running count passes 521.
     - ``tests/test_rtl.py`` (alarm at a window end after arming, quiet before arming, alarm as
       the running count passes 521), Icarus. ``logic`` bench rows monitor_off_frequency and
       monitor_quiet, and its relock cases.
   * - R7
     - The range had no margin at its ends. 1.25 GHz times 1.28 is exactly 1.600 GHz at the fast
       corner, which puts N = 16 on a rail.
     - breaks range rows and cold start at the ends
     - The ring spans about 1.15 to 4.3 GHz at typical, each end at least 4 % beyond at its worst
       corner. The divider counts 5 % above the ring's top at every corner.
     - ``dco`` bench (rows range_high and range_low) at every corner: 3.23 GHz at the slow
       corner's top and 1.46 GHz at the fast corner's bottom (schematic, shared bank drivers). Hand runs of the divider's
       fmax search passed every trial up to 9.44 GHz at ss and ff for N = 16 and 31. The
       divider_headroom row is not built.
   * - R8
     - Off bank switches saw over 1.32 V. Drains held at vddl took most of the swing through the
       cap_cmim and peaked at 1.36 to 1.43 V.
     - device reliability
     - Off drains are held near vddl/2 through a high-value resistor. Both supply ramp orders are
       checked.
     - ``dco`` bench (row lv_stress) at every corner, both ramp orders included: at most
       1.28 V at the fast corner (schematic, clean-clone CI run of revision 7b3d215).
   * - R9
     - The transistor loop could neither settle nor fit in CI. A settling run of 100 cycles would
       take 50 to 65 minutes a corner.
     - breaks lock rows and CI time
     - The whole transistor loop runs from the last acquisition step with at least 50 ps of
       error, for at most 60 cycles. With shared bank drivers one run costs under 30 CPU minutes,
       so it runs at every corner, and the two-run form (settle and lockstep) keeps its rows.
     - ``loop`` bench (rows lock_start, lock_typical, lock_frequency, power and the three rows of
       lock at every corner), 42 cycles at tt, ss and ff in 10.9 to 18.3 CPU minutes. The
       ``settle`` and ``lockstep`` benches hold their rows at tt, ss and ff.
   * - S1
     - Lock stays high while the loop slips cycles with the output 0.2 to 1.7 % off. A 30 mV supply
       step moves the ring 0.48 %, the tracking integral is too slow to follow, the decisions look
       balanced and no run reaches 256.
     - hides a frequency fault
     - While locked, divided edges are counted over 1,024 reference cycles and lock drops when the
       count is two or more off. Lock is asserted only if no run of equal decisions exceeds 16.
     - ``tests/test_rtl.py`` (lock detector cases: balanced window, runs of 16 and 17, locked
       edge count two off, missing divided clock), Icarus. The ``logic`` bench's outputs 1.5 % and
       0.5 % off drop lock 724 cycles after the step.
   * - S2
     - A supply step of 1 to 2 mV makes the tracking gear lose lock. At 16 %/V the ring moves
       320 ppm, the proportional path removes 30 ppm and the integral 120 ppm in 256 cycles.
     - spurious relocks
     - After about 16 equal decisions in tracking the loop gains are raised in steps and lowered
       again once decisions alternate. Loss of lock is declared only if this fails. The model
       gets supply steps and 100 kHz ripple among its cases.
     - Built as L2 gives it. ``tests/test_rtl.py`` (return after a run of 16, the returned gear's
       steps). The ``model`` bench's own rows model_supply_step and model_supply_ripple (2 mV held,
       10 mVpp at 100 kHz) at every corner, and the ``logic`` bench's supply steps in tracking.
   * - S3
     - Reading the monitor count in two bytes can return 256 or 767 instead of 512, because the
       count may change between the two reads.
     - breaks monitor_read
     - Each finished count crosses into the reference domain as one word with a handshake, and a
       read of register 8 captures the high byte that register 9 then returns.
     - ``tests/test_rtl.py`` (snapshot read in both byte orders), Icarus. ``logic`` bench row
       monitor_read, with reads across window ends in both byte orders. The planted fault
       ``logic_live_count_high_byte`` is caught there.
   * - S4
     - The frequency alarm stays disarmed after a failed calibration, so the output can stay 5 %
       off indefinitely with alarm_freq low.
     - hides a frequency fault
     - The alarm is also armed, with a new window, when calibration ends in cal_fail or has not
       locked within a fixed time. The failed-calibration test checks alarm_freq too.
     - ``tests/test_rtl.py`` (alarm armed at a failed calibration and when lock is late), Icarus.
       ``logic`` bench row calibration_failure, which checks cal_fail and alarm_freq.
   * - L1
     - A 64-cycle count of the band search resolves 1.56 %, so a count equal to the target could
       end the search a band off, beyond the fine span and the acquisition's capture.
     - breaks cold_start
     - The first four steps count over 128 cycles and the last two over 256, and a count equal to
       the target keeps the tested band. Each step waits 4 cycles after its band change.
     - ``tests/test_rtl.py`` (search cases, a band edge among them), Icarus, and the ``logic``
       bench's search ending at a band edge. The model showed that a search at fine 128 leaves a
       quarter of targets out of the fine code's reach, so the search and the loop's start now use
       fine 24 and acquisition detects slips. One case at the least fine span (1.2 bands) still
       locks late, which stands on the pending list.
   * - L2
     - Raising only the integral gain in tracking made a poorly damped loop after a 2 mV step.
     - breaks monitor_quiet
     - A run of 16 equal decisions returns the loop to the last acquisition gear, and tracking
       resumes after 64 quiet cycles with the integral loaded.
     - ``tests/test_rtl.py``, Icarus. The ``model`` bench's supply cases hold lock. The loop still
       returns to the acquisition gear now and then, which stands on the pending list
       (tracking_return).
   * - L3
     - A railed fine code dropped lock before the band hop that would cure it.
     - breaks monitor_quiet
     - In tracking a fine code within 16 codes of a rail hops one band and re-centres, keeping
       lock. A railed code drops lock only at band 0 or 63.
     - ``tests/test_rtl.py`` (tracking hop, slow drift across a band in lock), Icarus, and the
       ``model`` bench's own rows model_drift and model_drift_hop at every corner.
   * - L4
     - The monitor count could be read torn across a window end.
     - breaks monitor_read
     - A write to register 8 takes a snapshot of the last finished count, and registers 8 and 9
       read it.
     - ``tests/test_rtl.py`` (both byte orders), Icarus.
   * - L5
     - The lost-reference alarm was too slow while the ring ran slow during the search.
     - breaks monitor_lost_reference
     - The timeout runs on the divided clock, 4 cycles without a reference count.
     - ``tests/test_rtl.py`` (lost reference at the slowest and fastest divided clocks), Icarus.
       ``logic`` bench row monitor_lost_reference, with the reference lost in lock and in each
       search step at the slowest and fastest bands.
   * - V1
     - CI took 134 CPU minutes with fewer than half of its benches: the loop 42, the dco bench
       17 to 25 a corner, the divider about 10.
     - breaks CI on a 2-core machine
     - One set of code drivers serves the six bank copies. The dco and divider benches run from
       plain decks with shorter windows, the model closes its loop around the RTL in Verilator
       rather than in ngspice, and every bench prints cpu_minutes.
     - The README gives every bench's CPU minutes and the whole ``.ci/run`` on a clean clone.
       The lockstep bench is over its budget, which stands on the pending list (bench_time).
   * - V2
     - Operating points needed up to seven starts, and the loop started from a drifting bank and
       placed its reference 480 ps off at the detector.
     - breaks lock rows
     - Every bench finds its operating point one way with every rail up. The loop's logic sends
       its codes relative to their reset values, so the operating point holds the presets, and
       the reference is placed from edges measured at the detector's inputs. The lockstep and
       ripple benches solve the whole deck's operating point at gmin 1e-11 and start from it
       with ``.ic``. The loop bench takes the preset's frequency after the ring's start-up drift.
     - ``loop`` bench: first comparison 61.7, 62.0 and 61.9 ps at tt, ss and ff against 62 set.
       ``dco`` prints band_settle_ns (64 to 88 ns), both in the clean-clone CI run of revision
       7b3d215. ``lockstep`` starts in lock at tt, ss and ff. The
       start's narrow gmin window stands on the pending list (loop_start_corners).
   * - V3
     - Runs stopped with a collapsed time step near a divided edge at the detector.
     - breaks lock rows at every corner
     - Self-heating is off on every HBT, with its static rise given through dtemp, and no HBT
       sits saturated (the bias cell's start-up sensors are NMOS).
     - ``loop``, ``lockstep`` and ``ripple`` run through at every corner with no breakpoints,
       at a step held to a quarter of the fastest CML edge and a chgtol that lets truncation
       control bind. ``settle`` completes 100 cycles at tt, ss and ff, without breakpoints only
       with trtol 1, whose cause is not found (pending). ``doc/notes/hbt-self-heating.md`` holds the table of bias, swings and
       delays with self-heating on and off at each corner (moves under 0.3 %).
   * - V4
     - One proportional unit gave 23.9 ppm at band 0 and 11.5 ppm at band 63, and no segment
       mapping held 30 ppm within 25 %.
     - breaks tracking_bandwidth
     - With the ring's measured noise the bandwidth needs 138 to 186 ppm, not 30, and the step
       is aimed at the bandwidth rather than held to one value. Four binary segments of 1, 2, 4
       and 8 units of about 14 to 37 ppm are chosen by a table over the ratio and the searched
       band (``doc/notes/prop-segment-table.md``).
     - ``dco`` bench figures prop_step_ppm and prop_unit_ppm at every eighth band, ``model``
       bench row tracking_bandwidth, ``lockstep`` figure model_error_pct.
   * - V5
     - The logic's divided-clock input was tied low in both loop benches.
     - breaks band search, lock detector and monitor in simulation
     - The divided clock is bridged into the logic (``benches/common/logic.sp``).
     - ``loop``, ``lockstep``, ``ripple`` and ``settle`` benches.
   * - V6
     - The detector locked about a 26 ps static offset, later 1.5 to 7.9 ps.
     - breaks lock_typical
     - A 500 ohm resistor in series with each base of the master's data pair balances the
       reference path against the clock followers.
     - ``settle`` bench detector_offset_ps: 3.23, 1.55 and 3.30 ps at tt, ss and ff, with its
       behavioural divided clock. The lockstep bench's sweep, with the detector clocked by the
       divider, gives 0.42, -1.66 and 1.49 ps (clean-clone CI run of revision 7b3d215).
   * - V7
     - The dco, divider, loop and settle benches wrote their circuits as Python strings.
     - maintenance
     - Circuits are plain decks under ``benches/``, Python only sweeps, measures and prints.
     - ``benches/dco/``, ``benches/divider/``, ``benches/loop/``, ``benches/settle/``,
       ``benches/model/``, ``benches/outbuf/`` and the shared ``benches/common/``.
   * - A2
     - alarm_freq stayed set in lock after an automatic relock. Only the first lock restarted the
       monitor's window, and the alarm cleared only at a window's end with the count in range,
       so it could stay up to two windows (about 1,000 reference periods) after lock returned.
       In the logic bench a 3 % slow upset at ss and N = 31 relocked at band 0 with alarm_freq
       high for the first 51 locked cycles.
     - breaks monitor_quiet
     - Every lock restarts the window and clears alarm_freq, while the sticky STATUS bit keeps the
       event. The restart crosses three divided-domain flops and is acknowledged back through two
       reference-domain flops, and the lock pin and STATUS bit 0 rise only after the
       acknowledgement, 6 or 7 reference cycles after the detector's own lock.
     - ``logic`` bench cases relock_slow_3pct_ss and relock_fast_3pct_tt (check "no alarm_freq in
       lock after the relock", sampled every reference cycle, and row monitor_quiet).
       ``tests/test_rtl.py`` (restart while armed clears the alarm, and the lock pin after the
       monitor's restart at start-up), Icarus.
   * - A4
     - A CTRL write during the search discarded its result. The loop's start codes followed the
       live CTRL.search bit, so writing 0x05 (to change auto_relock) started the loop from PRESET
       (band 32) at 42 % off, where it railed, hopped four times and set cal_fail.
     - breaks calibration
     - The start codes come from the sequencer's state. A loop started from the search takes the
       searched band and fine 24 whatever CTRL.search holds by then.
     - ``logic`` bench cases ctrl_write_step0 to ctrl_write_step5 (0x05 and 0x01 written in the
       middle of each search step, each run locks within 25 us without cal_fail).
       ``tests/test_rtl.py`` (the same writes around the Icarus ring model, the loop starting at
       the searched band and fine 24).
   * - A5
     - The tracking bandwidth at tt was likely above 4.5 MHz on transistors. The model gave
       4.09 MHz at N = 31 with a 186.5 ppm step while the transistors stepped 210.5 ppm.
     - breaks tracking_bandwidth
     - The model's proportional step is measured at the step rule of every transistor bench, and
       lockstep compares it with the whole deck's step at every corner. Four binary segments
       are chosen by ratio and band from a generated table, so adjacent choices differ by at
       most 1.25 times.
     - ``lockstep`` figure model_error_pct at tt, ss and ff. ``model`` row tracking_bandwidth at
       every ratio and corner.
   * - D1
     - The detector's offset was sized against a stand-in divided clock of 1.56 kohm and 50 %
       duty, while the retimer drives it from 795 ohm with a 0.6 ns pulse.
     - breaks lock at the crossings
     - The detector deck of the model's block measurements includes the divider testbench, so the
       whole divider at N = 16 clocks the detector from its own retimer. The bbpd netlist is
       unchanged, since the offset stays under 5 ps at every corner.
     - ``lockstep`` prints detector_offset_ps at tt, ss and ff. The settling run at the slow-cold
       crossing still misses 15 ps with its behavioural divided clock (``corner_crossings`` on
       the pending list).
   * - D3
     - The logic bench's ring table carried a proportional unit of 28.1 and 12.1 ppm, a third of
       the bank's, from figures typed in by hand.
     - every logic row is judged on another loop
     - ``benches/logic/ring_table.py`` generates the table from a dco run at tt (its printed
       figures and band table, kept in ``tests/cases/dco_figures_tt.json`` with the run) and says
       so in the table. ``make ring-table`` makes it again.
     - ``tests/test_ring_table.py``, which also checks that the committed table is what the
       committed figures generate. ``logic`` rows rerun on it.
   * - D5
     - The jitter estimate took its divider noise from cml2cmos, which feeds only the logic, and
       left out the retimer, the detector's clock followers, the reference buffer's level shifter
       and the bias line into the ring's tails.
     - the jitter figure was not of this loop
     - ``.noise`` of each phase-path stage at its crossing, turned into timing noise by its slew,
       the bias line's noise through the ring's measured tail sensitivity, and the ring's own
       noise from charge kicks and ``.noise``.
     - ``model`` bench prints the jitter of each source at every corner (estimates from simulated
       sensitivities and device noise). ``doc/plots/phase_noise.png`` shows phase noise by
       source at tt.
   * - D6
     - Benches loaded blocks unlike the loop. The divider bench left out the detector's and
       converter's followers on divp and divn, and the ring alone sat 440 to 1,600 ppm from the
       whole loop's ring at the same codes.
     - model and presets off by up to 0.16 %
     - The divider bench drives the real bbpd and cml2cmos with the top level's wire loads. Ring
       decks with the real divider and output buffer were built and tripled the oscillator
       bench's CPU, so the ring decks keep their stand-in followers. Every bench shares the step
       rule, and the loop's presets come from runs about the oscillator table's first guess.
     - ``divider`` bench row divider_ratios. ``lockstep`` prints ring_offset_ppm at every corner,
       which stands on the pending list (ring_fit_offset) while over 150 ppm.
   * - H2
     - alarm_ref pulsed for one divided period 32 to 39 ns after reset whenever the divided clock
       ran above about 120 MHz at the reset codes, and STATUS showed a lost reference that never
       happened. The divided-clock side started its timeout before the reference side, which
       leaves reset two reference cycles later, had counted.
     - false alarm
     - The timeout starts at the reference side's first count or 8 divided cycles after the
       monitor's own reset, whichever comes first. Arming at the first count alone would leave a
       reference dead from power-up without an alarm. Such a reference now raises alarm_ref 12
       divided cycles after the monitor's reset, 14.3 reference periods after the reset pin at
       the slowest start (ss).
     - ``logic`` bench cases fast_start_150mhz, fast_start_175mhz and fast_start_200mhz (ring
       settled at the reset codes), and the check "no alarm_ref with the reference running" on
       alarm_ref's pin in every case. Cases dead_reference_ss and dead_reference_ff (alarm within
       16 reference periods of reset). ``tests/test_rtl.py`` (divided clock at 150 to 200 MHz from
       reset, and a reference dead from reset at 92 to 200 MHz), Icarus.
