sentry-synth datasheet
======================

sentry-synth is an integer-N clock synthesiser for IHP SG13G2. It multiplies a 100 MHz CMOS
reference by N = 16 to 31 to a differential CML clock of 1.6 to 3.1 GHz, for the CML high-speed
logic of a BiCMOS mixed-signal chip. The loop is a bang-bang digital PLL. A three-stage HBT CML
ring with switched-capacitor bands is divided by four CML 2/3 cells, an HBT CML sampling flip-flop
compares the divided clock with the reference, and logic clocked by the reference tunes the ring.
The logic calibrates the band after reset, locks in acquisition and tracking gears, detects lock
and its loss, and checks the output frequency with a monitor that runs on the divided clock, so it
outlives a lost reference.

Every figure in this manual names the run that made it and whether it comes from the
phase-domain model, the schematic or an extracted layout. "CI run" means the clean-clone run of
``.ci/run`` named in the README's Set-up section, unless another run is named. Jitter and phase
noise are estimates from simulated sensitivities and device noise, with the reference taken as
-150 dBc/Hz flat, because ngspice has no periodic noise analysis.

Block diagram
-------------

::

   ref_in --> ref_buf --> bbpd (samples ref at the divided edge) --+--> decision_n --> prop capacitor
                            ^                                      +--> decision --> logic (ref clock)
                            | divp/divn                                          | band fine prop_seg p
   clk_outp/n <-- outbuf <--+-- dco (ring, banks, taps) <------------------------+
                            +--> divider (4 x 2/3, retimed) --> cml2cmos --> div_clk --> logic

The proportional path is direct: the detector's complementary output switches a varactor segment
of the ring, with no clocked latency. The integral path runs through the logic, which samples the
decision on the falling edge of the reference and moves the 8-bit fine code at the next rising
edge through a first-order sigma-delta. A higher band, fine or proportional code adds capacitance
and lowers the frequency.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 28 10 62

   * - Pin
     - Direction
     - Description
   * - ref_in
     - in
     - 100 MHz CMOS reference, 1.2 V levels
   * - clk_outp, clk_outn
     - out
     - CML output clock, at least 300 mV single-ended into 50 fF on each side
   * - rst_n
     - in
     - asynchronous reset, active low, synchronised inside in both clock domains
   * - reg_addr[3:0], reg_wdata[7:0], reg_we
     - in
     - register port, sampled on the rising edge of the reference
   * - reg_rdata[7:0]
     - out
     - register read data, combinational from reg_addr
   * - lock
     - out
     - the loop is locked (reference domain)
   * - alarm_freq
     - out
     - output frequency 1.76 % or more off N times the reference (monitor's domain)
   * - alarm_ref
     - out
     - reference lost (monitor's domain)
   * - vdd
     - supply
     - 2.5 V for the bias, reference buffer, detector, converters and output buffer
   * - vdd_osc
     - supply
     - 2.5 V for the ring and the divider; it must never rise ahead of vdd
   * - vddl
     - supply
     - 1.2 V for the logic, the bank drivers and the converters' outputs
   * - vss
     - supply
     - ground

The analog top (``analog/pll.sp``) and the logic (``rtl/pll_ctrl.sv``) meet at band[5:0],
fine[7:0], prop_seg[3:0], p[3:0], bias_en, decision and div_clk, which stay inside the IP.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Quantity
     - Range
     - Sign-off corners
   * - vdd, vdd_osc
     - 2.375 to 2.625 V
     - 2.5 (tt), 2.375 (ss), 2.625 V (ff)
   * - vddl
     - 1.14 to 1.26 V
     - 1.2 (tt), 1.14 (ss), 1.26 V (ff)
   * - junction temperature
     - -40 to 125 C
     - 27 (tt), 125 (ss), -40 C (ff)
   * - reference
     - 100 MHz
     -
   * - ratio N
     - 16 to 31
     -
   * - output load
     - 50 fF each side
     -

The slow corner pairs slow devices with worst-case passives and HBTs, and the fast corner fast
devices with best-case ones. The logic is timed with the kit's slow (1.08 V, 125 C) and fast
(1.32 V, -40 C) standard-cell libraries.

Modes
-----

Automatic calibration
   The reset default. After reset, or when CTRL.start_cal is written, RATIO is written, or enable
   is set from 0, the logic waits 100 reference cycles for the bias, searches the band, and starts
   the loop in the first acquisition gear. With CTRL.auto_relock set, a loss of lock starts the
   same sequence again.

Preset band and fine codes
   With CTRL.search clear, the loop skips the band search and starts from PRESET_BAND and
   PRESET_FINE. The transistor benches start the whole loop this way, from the codes that the
   oscillator bench prints for 3.1 GHz at each corner. CTRL.search is read when a calibration
   starts, so a write to CTRL during a search (to change auto_relock, for example) leaves the
   loop to start from the searched band.

Manual codes
   With CTRL.manual set, the loop stops and the ring runs open loop at PRESET_BAND and
   PRESET_FINE. The detector's proportional segment still follows the decision.

Start gear
   CTRL.start_gear (0 to 4) sets the gear that the loop starts in; 4 is tracking. A start in the
   last acquisition gear (3) is what the whole-loop benches use.

Register map
------------

The port writes on a rising reference edge with reg_we high, and reads combinationally.

.. list-table::
   :header-rows: 1
   :widths: 8 16 8 12 56

   * - Address
     - Name
     - Bits
     - Reset
     - Field
   * - 0
     - CTRL
     - 0
     - 1
     - enable: bias on and the sequence allowed; setting it from 0 starts a calibration
   * -
     -
     - 1
     - 0
     - start_cal: a write with 1 starts a calibration; reads 0
   * -
     -
     - 2
     - 1
     - auto_relock: a loss of lock starts a calibration
   * -
     -
     - 3
     - 0
     - manual: codes from PRESET_BAND and PRESET_FINE, loop stopped
   * -
     -
     - 6:4
     - 0
     - start_gear: 0 to 3 acquisition, 4 tracking
   * -
     -
     - 7
     - 1
     - search: run the band search before the loop; clear to start from the preset codes
   * - 1
     - RATIO
     - 3:0
     - 0
     - N - 16; a write starts a calibration
   * - 2
     - PRESET_BAND
     - 5:0
     - 32
     - band code used in manual mode and without the search
   * - 3
     - PRESET_FINE
     - 7:0
     - 128
     - fine code used in manual mode and without the search
   * - 4
     - GAIN
     - 3:0
     - 9
     - tracking integral shift: the tracking step is 2 to the power -shift of one fine code
   * -
     -
     - 7:4
     - 0
     - proportional segment override; 0 takes the segment from the logic's table by ratio and band
   * - 5
     - STATUS
     - 0
     - 0
     - lock (live)
   * -
     -
     - 1
     - 0
     - loss_of_lock, sticky, write 1 to clear
   * -
     -
     - 2
     - 0
     - cal_fail, sticky, write 1 to clear: the search found no band, or acquisition hopped more
       than four times or railed at band 0 or 63
   * -
     -
     - 3
     - 0
     - alarm_freq seen, sticky, write 1 to clear
   * -
     -
     - 4
     - 0
     - alarm_ref seen, sticky, write 1 to clear
   * -
     -
     - 7:5
     - 0
     - gear (live), 4 in tracking
   * - 6
     - BAND
     - 5:0
     - 32
     - band code driven to the ring (live)
   * - 7
     - FINE
     - 7:0
     - 128
     - fine code driven to the ring (live)
   * - 8
     - MONCOUNT_LOW
     - 7:0
     - 0
     - a write takes a snapshot of the last finished monitor count; reads its low byte
   * - 9
     - MONCOUNT_HIGH
     - 2:0
     - 0
     - high bits of the snapshot

The reset values of registers 0 to 4 are parameters of ``pll_ctrl`` (RESET_CTRL = 0x85, RESET_RATIO,
RESET_PRESET_BAND, RESET_PRESET_FINE, RESET_GAIN = 0x09), so an integration can build its own
defaults. Unused addresses read 0.

Start-up sequence
-----------------

.. list-table::
   :header-rows: 1
   :widths: 30 22 48

   * - Step
     - Reference cycles
     - What happens
   * - reset release
     - 2
     - rst_n is synchronised in both clock domains
   * - bias settling
     - 100
     - the bias is enabled and the codes hold PRESET
   * - band search
     - 1,048
     - a binary search over the 6 band bits at fine 24, each step waiting 4 cycles for the bank and
       counting divided edges over 128 cycles (the first four steps) or 256 (the last two); a
       count equal to the target keeps the band
   * - acquisition
     - 4 x 128 or more
     - four gears of halving integral and digital proportional steps from fine 24; a gear steps
       down only after a window without a run of 16 equal decisions; a two-edge cycle slip with
       the fine code at a rail, or an integral held on a rail for 256 cycles, hops one band
   * - tracking and lock
     - 64 or more
     - lock after 64 cycles with balanced decisions, the fine code off its rails and no run of
       more than 16 equal decisions. The lock pin rises 6 or 7 cycles later, once the frequency
       monitor has restarted its window

The model bench ran the sequence from reset at every N at each corner. The worst time from reset
to lock over N = 16 to 31 was 21.1 us at tt, 20.5 us at ss and 19.9 us at ff (model, CI run),
against the specification's 25 us at the slow corner.

While locked, the lock detector counts divided edges over 1,024 reference cycles and drops lock at
two or more counts off (0.2 %). Lock is also lost on a fine code railed at band 0 or 63, a run of
256 equal decisions in the gear that tracking returns to, or no divided clock for 8 reference
cycles. In tracking, a fine code within 16 codes of a rail hops one band and re-centres the fine
code without dropping lock.

Frequency monitor and alarms
----------------------------

The monitor runs on the divided clock halved. It counts reference edges, through a Gray counter in
the reference domain and a two-flop synchroniser, over windows of 256 of its cycles, which hold 512
reference edges at the right frequency. Each finished count crosses into the reference domain as
one word with a request and acknowledge handshake, and MONCOUNT reads a snapshot of it. The count
reads the output's frequency as 512 / count times N x 100 MHz.

alarm_freq is raised as soon as a running count reaches 521, and at a window's end with a count of
503 or less, that is 9 counts (1.76 %) off. It is armed at the first lock, when a calibration ends
with cal_fail, and when a calibration has not locked 4,096 reference cycles after it started, and
only a calibration started from the register port disarms it. Every lock restarts the monitor's
window and clears alarm_freq, and lock rises only after that restart, so lock and an alarm left
from before the relock are never high together. alarm_ref is raised after 4 divided cycles without
a reference edge, and clears at the next reference edge. Its timeout starts at the first reference
edge that the monitor counts after reset, or 8 divided cycles after the monitor leaves reset for a
reference that never starts. Both alarms leave the IP from the monitor's domain, and STATUS keeps
each event until it is cleared.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Monitor (logic bench around the model, CI run)
     - Limit
     - Figure
   * - worst error of the frequency read (%)
     - at most 0.5
     - 0.11
   * - reference periods from the last reference edge to alarm_ref
     - at most 16
     - 13.7
   * - reference periods from 2 % off to alarm_freq, worst sign
     - at most 1,100
     - 736
   * - alarms while locked
     - 0
     - 0

Area
----

Only the first 2/3 cell of the divider is drawn. The other analog blocks are estimated by
``layout/area_estimate.py``: each device's footprint on the kit's rules, summed over the block's
hierarchy, times the layout factor of the drawn cell (2.33, its drawn area over its devices'
footprint). The factor was measured on a cell of mostly HBTs, so the estimate is likely high for
blocks whose area is mostly cap_cmim (the bias and the banks), which can lie over other devices.
The estimates come from ``python3 layout/area_estimate.py --gds build/layout/div23_first.gds``
run on the revision of the CI run. The logic's area is the flow's placed cell area in the CI run.

.. list-table::
   :header-rows: 1
   :widths: 46 18 36

   * - Block
     - Area (um²)
     - Source
   * - first 2/3 cell (div23_first)
     - 5,140
     - layout, 101.78 x 50.50 um
   * - divider, four cells, retimer and converters
     - 20,800
     - estimate, first cell drawn
   * - oscillator (ring, six banks, drivers, taps)
     - 20,500
     - estimate
   * - bias
     - 11,330
     - estimate
   * - detector (bbpd)
     - 2,980
     - estimate
   * - output buffer
     - 1,540
     - estimate
   * - divided-clock converter (cml2cmos)
     - 890
     - estimate
   * - reference buffer
     - 700
     - estimate
   * - analog total
     - 58,700
     - estimate, without the wiring between blocks
   * - logic (pll_ctrl)
     - 59,740
     - flow, placed cells, die 424 x 424 um


Power
-----

Power at the typical corner with the output at 3.1 GHz (N = 31). The transistors' total comes
from the whole transistor loop in lock, the ring's and the divider's shares from their own
benches, and the rest is the loop's total less those two. The logic's power comes from the flow's
report at the typical library with both clocks at 100 MHz, as in lock, and the flow's default
switching activity of 0.1 on the inputs.

.. list-table::
   :header-rows: 1
   :widths: 48 14 38

   * - Block
     - mW
     - Source
   * - ring, banks, taps (vdd_osc and vddl)
     - 12.6
     - ``dco`` bench, 5.03 mA from vdd_osc and 37 uA from vddl, schematic
   * - divider
     - 14.7
     - ``divider`` bench, 5.87 mA, first cell from its layout
   * - bias, reference buffer, detector, converter, output buffer
     - 12.1
     - the loop's total less the two above
   * - all transistor blocks
     - 39.4
     - ``loop`` bench, both rails, schematic with the first cell from its layout
   * - logic
     - 3.5
     - flow, typical library, 1.2 V
   * - total
     - 42.9
     - specification: at most 50


Results
-------

The rows of the specification with the worst figure over the tt, ss and ff corners and the
corner where it lies. Transistor and model figures come from the CI run; "layout" means that the
first 2/3 cell was simulated from its extracted netlist and every other block from its schematic.
The README gives every row with each corner's figure, and ``signoff/pending`` lists the rows not
met with the reason and the attempts made (``doc/open-rows.md``).

.. list-table::
   :header-rows: 1
   :widths: 44 16 18 22

   * - Row
     - Limit
     - Worst
     - Source
   * - highest output frequency, band 0, fine 0 (GHz)
     - at least 3.1
     - 3.23 (ss)
     - schematic, dco
   * - lowest output frequency, band 63, fine 255 (GHz)
     - at most 1.6
     - 1.46 (ff)
     - schematic, dco
   * - least overlap of adjacent bands (% of a band)
     - at least 10
     - 27.2 (ss)
     - schematic, dco
   * - least fine span (coarse steps)
     - at least 1.2
     - 1.34 (ss)
     - schematic, dco
   * - largest voltage on a bank lv device (V)
     - at most 1.32
     - 1.28 (ff)
     - schematic, dco
   * - ratios 16 to 31 correct at 3.4 GHz
     - 16
     - 16 (every corner)
     - first cell from layout, divider
   * - first cell alone, highest input frequency (GHz)
     - at least 4.5
     - 11.5 (ss)
     - layout, first_cell
   * - divider's top above the ring's top (%)
     - at least 5
     - 107 (ff)
     - model bench, lower bound
   * - output duty cycle, ten mismatch samples (%)
     - 45 to 55
     - 47.8 to 52.7
     - schematic, outbuf
   * - whole loop, phase error at the first comparison (ps)
     - at least 50
     - 61.7 (tt)
     - schematic and layout, loop
   * - whole loop, largest phase error in the last 20 cycles (ps)
     - at most 15
     - 13.3 (ss), last acquisition gear; tracking not shown
     - schematic and layout, loop
   * - whole loop, mean frequency error in the last 20 cycles (ppm)
     - at most 150
     - 48.4 (tt), last acquisition gear; tracking not shown
     - schematic and layout, loop
   * - power of the transistor blocks at 3.1 GHz (mW)
     - at most 50 at tt
     - 39.4
     - schematic and layout, loop
   * - power with the logic (mW)
     - at most 50 at tt
     - 42.9
     - loop and flow
   * - model against transistors, phase step in tracking (%)
     - at most 20 at tt
     - not measured; 45.8 on the start error in the last acquisition gear
     - loop and model
   * - settling run, largest phase error in the last 20 cycles (ps)
     - at most 15
     - 14.6 (ss)
     - behavioural ring and divider, settle
   * - whole loop in tracking, divided periods not N ring periods
     - 0
     - not measured; 0 in ten cycles at the lock codes
     - schematic and layout, lockstep
   * - whole loop in tracking, corrections against the decision
     - 0
     - not measured; 0 in ten cycles at the lock codes
     - schematic and layout, lockstep
   * - model against transistors, step of one decision in tracking (%)
     - at most 20
     - not measured; 9.5 (tt) in ten cycles at the lock codes
     - lockstep and model
   * - output time-interval error, 10 mVpp at 20 MHz on the 2.5 V rails (ps pp)
     - at most 25
     - 16.6 (tt), not in lock; above 25 in the last acquisition gear
     - schematic and layout, ripple
   * - cold start, reset to lock, worst N (us)
     - at most 25
     - 21.1 (tt), 20.5 (ss)
     - model
   * - integrated jitter 10 kHz to 50 MHz, worst N (ps rms)
     - at most 10 (stretch 7)
     - 4.42 (tt)
     - model estimate
   * - tracking bandwidth, N = 16 to 31 (MHz)
     - 2 to 4.5
     - 2.19 to 3.87
     - model
   * - reference spur (dBc)
     - at most -35 (stretch)
     - not estimated
     - model
   * - ratios that fail to lock or to hold lock
     - 0
     - 0
     - model
   * - upsets after a 2 mV step, under 100 kHz ripple, over a drift across a band
     - 0
     - 0, 0, 0
     - model
   * - failed checks of the logic bench
     - 0
     - 2, missed
     - RTL around the model
   * - a calibration that cannot succeed sets cal_fail
     - at least 1
     - 1
     - RTL around the model
   * - unknown outputs after reset
     - 0
     - 0
     - RTL in Icarus
   * - routing violations
     - 0
     - 0
     - flow
   * - on-chip variation derate (%)
     - at least 5
     - 5
     - flow
   * - setup and hold slack, slow corner (ns)
     - at least 0
     - 0.51 setup, 0.27 hold
     - flow, extracted wires
   * - setup and hold slack, fast corner (ns)
     - at least 0
     - 2.07 setup, 0.11 hold
     - flow, extracted wires
   * - logic power at 100 MHz (mW)
     - at most 3 (stretch)
     - 3.51, missed
     - flow


Plots
-----

.. figure:: plots/tuning_curves.png

   Frequency span of each band from fine 255 to fine 0 at tt, ss and ff (schematic, ``dco``
   bench of the CI run), drawn by ``doc/plots/tuning_curves.py``.

.. figure:: plots/lock_transient.png

   Phase error and codes of the whole transistor loop at tt, drawn by
   ``doc/plots/lock_transient.py`` from the run that it names.

.. figure:: plots/phase_noise.png

   Output phase noise by source at tt (model estimate), drawn by ``doc/plots/phase_noise.py``
   from the model bench of the run that it names.

.. figure:: plots/div23_first_layout.png

   The drawn first 2/3 cell of the divider, drawn from its GDS by ``layout/div23_first.py``.
