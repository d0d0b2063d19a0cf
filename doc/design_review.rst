.. ============================================================================
.. design_review.rst : failing cases found in the plan and their fixes
.. ============================================================================

========================
Denim-Tank design review
========================

1. Plan review
==============

The plan was read against the requirements before any design work. Each case
below was worked through the plan by arithmetic (headroom, range, stability,
start-up, the logic's sequences and the CPU time of the longest run) and shows
a fault with its failing case. No limit was eased to close a case.

The table below gives each case, its severity, the fix now in the design and
the test or run that covers it. "Not built yet" means that the covering test
waits for a part that stands in the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 26 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - The band nearest the target at VDD/2 can leave the lock point half a
       band step (about 36 MHz) away. With the gain taken at VDD/2 on a
       varactor whose gain falls from 250 to 80 MHz/V, the crossover lands at
       2.29 MHz or 3.70 MHz.
     - high
     - A 4-bit ratiometric preset DAC. A lock-voltage search follows the band
       search, and the gain is measured at the lock preset plus and minus
       VDD/12.
     - Preset DAC in the loop bench. Model bench, worst bandwidth and margin
       over targets across one band step at N = 31 and 32 at every corner.
       Logic bench case with a nonlinear gain and targets half a band step
       either side.
   * - DR-2
     - A target midway between bands leaves about 0.13 V to the end of the
       window, while the varactor threshold moves about 0.17 V over
       temperature, so calibrating cold and running hot rails the loop.
     - high
     - Band step of 1.2% or less, each band tuning at least one step plus
       twice the drift, and the lock voltage kept 0.2 V inside VDD/4 to
       3VDD/4 (the adjacent band is taken otherwise).
     - Oscillator bench prints each band's tuning range. Model case
       calibrating at −40 °C and running at 125 °C at 1.71 V, and the
       reverse: every target loses lock, kept as a listed miss with the
       drift reserve row (pending).
   * - DR-3
     - A railed loop with a residual error under 1/512 shows no hits for over
       256 cycles of every beat, so lock reads true for part of each beat.
     - high
     - Lock also needs 256 fb edges in 256 reference cycles and vctrl inside
       the window comparators. Loss is latched and the ÷4 enable follows it.
     - vctrl_mon and lock_sampler benches. Logic bench cases of a railed loop
       with a residual error of ±1e-3 and ±1e-4: lock never set, loss
       latched.
   * - DR-4
     - Counted only at VDD/2, an end band's reach must be guessed, so a target
       beyond the top band is judged reachable and calibration repeats forever.
     - medium
     - The end band is counted at VDD/4 and 3VDD/4, and calibration fails when
       the target lies outside, or when lock is not set within 10 us.
     - Logic bench cases with targets 1, 5 and 30 MHz beyond an end band and
       a target that no band reaches. Bring-up cases through ctypes: a divider
       override to N = 45 and tuning tables scaled by 0.8 and 1.25 end in the
       failure status with reason 1 or 2 and lock low.
   * - DR-5
     - The program counter's state at a window's start and a count scale of 2
       in place of N/P put the pump code off by up to a factor of 2.8.
     - high
     - Counters reset at each window start and frozen at its end, count and
       residue captured together, targets kept in prescaler cycles.
     - Counters bench: window reset, freeze and residue at every corner.
       Calibration tests of the exact count at N·fref and of a known gain,
       and the logic bench case with a nonzero residue at each window
       start.
   * - DR-6
     - With 256-cycle windows and a 5-bit DAC the trim clips at code 31.6 and
       steps 11% near code 9, so the crossover reaches 2.56 and 3.46 MHz.
     - medium
     - 6-bit pump DAC with a 12.5 uA unit and 512-cycle gain windows.
     - Pump DAC in the pump and loop benches. Model case sweeping the gain
       from 80 to 250 MHz/V, VDD from 1.71 to 1.89 V, one count either way in
       both windows and 5% of pump current.
   * - DR-7
     - At the slow corner near the top of the window UP loses headroom, so the
       mismatch reaches 10% and the static phase error 31 to 45 ps.
     - medium
     - UP and DN matched to 2% over VDD/4 to 3VDD/4 by the amplifier's
       replica servo, and the on-time held to 250 ps or less.
     - Pump bench, worst of vctrl = VDD/4 and 3VDD/4 at every corner and over
       20 mismatch samples (built).
   * - DR-8
     - Every bench starts from an operating point, which starts the bias
       whether or not its start-up works, and no transistor run switches the
       lock sampler, the ÷4 enable or the dividers at speed.
     - medium
     - Power-up benches from VDD ramps of 1 us and 1 ms, and one shortest
       bench a block for divider speed and the enable edge.
     - Power-up, divider, ÷4 and lock sampler benches, and the clk_out check
       of the loop bench's in-lock run. d_cosim logic in the loop: not built
       yet.
   * - DR-9
     - The loop bench repeating the model bench before a 25-minute transistor
       run puts CI at 35 to 60 minutes on 8 cores.
     - medium
     - The loop bench measures only what lock needs and runs about 1 us. It
       is timed at typical first.
     - CI prints each bench's wall and CPU time and its own totals. The
       split form, one ten-cycle transistor run and KLU transients bring the
       loop bench to about 9 CPU minutes a corner. The CPU budget on a slower
       machine is still in the pending list.

2. Second review
================

Two more cases were found by reading the plan. Each was checked by the
shortest simulation that could show it: the drift bench for SR-1 and the
counters bench for SR-2, both schematic at every corner in the CI sign-off
run.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 26 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SR-1
     - The drift reserve allows for temperature only. Calibrated at 1.89 V
       with the lock voltage at 3VDD/4 − 0.2 V, a fall of the supply to
       1.71 V moves the upper window edge by 135 mV against a lock voltage
       that stays put, so little of the 200 mV temperature reserve remains.
     - high
     - The wide pfet pair sets the tank common mode as a fraction of VDD, so
       the frequency at a fixed fraction of VDD holds within about 0.1% from
       1.71 to 1.89 V and the supply part of the case does not arise. The
       temperature part does: the lock voltage moves 0.47 V from −40 to
       125 °C at 1.71 V, beyond the 0.2 V reserve, so the case is still open.
     - drift bench, row drift_reserve (supply alone leaves 363 mV at typical;
       supply and temperature together miss), listed as pending.
   * - SR-2
     - fb edges reach the logic's counter through about 1 ns of buffer and
       clock tree, so a program-counter wrap just before freeze clears the
       residue while its fb edge is still in flight, and the count reads 15
       low. The gain reading and the pump code then move the crossover out of
       the window.
     - high
     - Freeze is taken on the prescaler clock inside the counters, so a
       started fb edge completes and count and residue hold still until
       reset. The logic reads both within the hold time.
     - Counters bench with a freeze on the reload edge, met at every corner
       on the new divider. Logic bench case with 1 ns of fb delay and program-counter wraps at
       freeze.

3. Review of the revision
=========================

The revised plan, written after the first loop, was read once in the same
way, with the built netlists and the first loop's CI figures at hand. Each
case below was checked by arithmetic and against the pump bench's phase scans
of that run. No limit was eased to close a case.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 26 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RR-1
     - The pump's charge slope near its zero-charge point spans 0.8 to 1.6
       times Icp, and the crossover follows it. A slope of 1.6 gives 4.4 to
       4.8 MHz and 53° at C3 = 1.42 pF, 0.8 at ff gives 2.39 MHz, so no
       single trim constant keeps 2.4 to 3.6 MHz.
     - high
     - The pump's small-signal slope is held within 10% of Icp at its
       zero-charge point, and the model takes the measured slope.
     - Pump bench row pump_slope at VDD/4, VDD/2 and 3VDD/4 at every corner.
       Model bench bandwidth and margin with the slope measured at the
       corner, and the model case at slopes of 0.9 and 1.1.
   * - RR-2
     - A gain span of VDD/12 is 2.5 preset steps, which the DAC cannot set.
       Two steps with the constant left for VDD/6 give code 31 and 3.69 MHz
       at typical.
     - medium
     - The span is the lock preset plus and minus two codes, clamped to the
       ladder, and the trim is divided by the span actually used, in the
       logic, the model and the loop bench alike.
     - Logic bench case with a clamped span near each end of the ladder.
       Model and loop benches take the calibration rule of the logic's own
       package.
   * - RR-3
     - The ÷4's short half-period (403 ps at typical against 450 ps) comes
       from the last toggle's unequal rise and fall paths and from the
       driver, which a faster first stage does not touch.
     - medium
     - The duty is set after the driver: an equal-path last stage, a driver
       sized for equal edges and an enable that holds the last ÷2.
     - ÷4 bench rows div4_fmax and div4_min_pulse at every corner, and the
       clk_out check of the loop bench's in-lock transistor run.
   * - RR-4
     - The lock voltage drifts 0.47 V over temperature, which takes 59% of
       the lock voltages that calibration accepts at 1.71 V out of the
       window, so loss is latched and clk_out stops for a recalibration.
     - high
     - Deferred until every row of the specification is built. The fix then
       is a varactor bias that tracks the tank's drift and a narrower bank
       step.
     - Drift bench row drift_reserve (pending, three attempts). Model case
       calibrating cold and running hot, kept as a listed miss.
   * - RR-5
     - fb was about 0.65 ns wide, near the 0.375 to 0.66 ns clock pulse that
       the standard cells' flip-flops need at the slow corner, so one lost
       edge would cost P counts.
     - medium
     - The counters widen fb to about half a reference period, and the
       flow's constraints give fb its real waveform.
     - Counters bench prints fb's high time at every corner. The flow
       constrains fb at its fastest during calibration (6.883 ns, high
       3.837 ns) and its pulse-width check leaves 2.451 ns of slack at the
       slow corner over the seven flip-flops that fb clocks (flow bench,
       commit eae79b1, routed).
   * - RR-6
     - The converter cannot give the CMOS first stage a full-swing clock near
       the top band. Its output reaches 0.92 V of 1.8 V at 4.84 GHz at
       tt_025C_1v80 and 1.33 V of 1.71 V at 4.0 GHz at ss_125C_1v71, where
       the ÷4 counts 4.0 to 6.1 input cycles a period (div4 bench at commit
       71d13d8, schematic). clk_out is then lost at the slow corner's top band.
     - high
     - The first ÷2 is a CML latch pair like the prescaler's (0.2 mA a
       latch, biased from ib_c2c), placed ahead of the converter, which then
       feeds the CMOS ÷2 at 2 GHz.
     - div4 bench, row div4_fmax: 6.0 / 5.4 / 6.0 GHz at tt / ss / ff (commit
       d1accbb, schematic).

RR-6 comes from a bench run, not from that reading. It records the
measurement that decided the ÷4's first stage, which the revised plan left
open, and the change made.

4. Cases from the flow and the crossings
========================================

The cases below were not found by reading the plan. They came from the stock
flow on the logic and from the block benches at the crossings of the
specification's ranges, and they are recorded here because the plan's
budgets did not foresee them.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 26 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - FX-1
     - The plan gives the logic one reference cycle for each step of the
       count, the trim and the lock detector. At the flow's slow corner with
       its 5% derate those steps took up to 15.7 ns of the 8 ns period
       (setup −7.662 ns, flow bench at commit eae79b1, routed).
     - high
     - Lock inputs registered where they enter, the count in three stages,
       the trim one subtraction a cycle, the lock detector's limits and
       totals registered. A calibration takes 41 more cycles, and lock 3.
     - Flow bench rows flow_setup_slack, flow_hold_slack and
       flow_violations: 0.066 ns, 0.123 ns and 0 (commit 7c94e0c, routed).
       Logic bench with the model's cycle counts from the same package.
   * - CX-1
     - The beta-multiplier bias gives 12.7 uA slow and cold with high
       resistors, against 20 uA at typical, and every CML stage's swing
       follows it. At ss, −40 °C, 1.71 V the prescaler's CMOS output stage
       does not switch, so the loop gets no fb, and the pump's slope and
       static phase error miss (make crossings, commit e68dff4).
     - high
     - The range corners ss_n40C_1v71 and ff_125C_1v71 are a sign-off
       configuration of their own, and the replica CML bias, the pump's UP
       drive, the counters' load flop and the band search at code 5 meet
       every row there (design failures, sections 11 and 13).
     - CI run of commit 5a5af4b (denim_range, SIGNOFF PASS), and make
       crossings at the two remaining crossings, where the pump's on-time
       and slope miss at ss_125C_1v71_rclow (pending list row
       crossing_pump_hot_rclow).

5. Review of the built design
=============================

After every row of the specification stood at the three sign-off corners,
the cells, benches, logic, constraints, bring-up code and the source of each
figure were read again against the range of the specification. The table
gives each case, its fix and the run or test that covers it. "Not built yet"
names the part of the design that builds the fix and its covering run.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 26 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - BR-1
     - The oscillator benches fed the core an ideal 20 uA. The bias cell
       gives 15.6 and 26.7 uA at −40 and 125 °C, and with them the core
       drifts −237 MHz against −159 MHz. At 105 °C after a 25 °C calibration
       vctrl reaches 1.258 V, Kvco falls from 216 to 89 MHz/V and the
       crossover to about 1.4 MHz.
     - high
     - Benches take the bias cell's current. The tail is half ib and half
       a poly resistor's current, which holds the amplitude within ±1.1%.
       An analog tracker holds vctrl at the held tap through a tracking
       varactor pair.
     - vco, drift and model benches on the bias cell at every corner;
       tests/test_bias_feed.py reads every bench for an ideal ib source.
       The drift bench's drift_reserve and track_margin, the tracker and
       tracking benches, and the model's tracking rows and ramp run. With
       the lvt and native tracking pairs of commit 6e18741, drift_reserve
       and ramp_margin are met and track_margin stands in the pending list
       at ss (27.8% against 30%, design failures, 14.2).
   * - BR-2
     - Cold at the low supply the pump loses its UP current. At ss, −40 °C,
       1.71 V, Icp at code 32 falls from 181 to 112 uA across the window and
       the static phase error is 59 ps. The UP switches' fixed 0.6 V gate
       leaves the UP source 53 to 104 mV against a 175 mV Vdsat.
     - high
     - UP switch gate from a replica of the UP source, lvt switches of
       0.35 um or longer, reference amplifier range VDD/4 to 3VDD/4.
     - pump bench at all five corners (CI run of commit 5a5af4b):
       static_phase_error 26.6 to 40.3 ps, met at all five; pump_slope met
       at the range corners and pending at the sign-off corners (10.8 to
       14.0%); the amplifier's VDD/4 to 3VDD/4 sweep in the bench.
   * - BR-3
     - The CML tails mirrored the beta multiplier's 1/(µR²) current, 12.7 to
       38 uA over the range. Latch swing was 0.40 V cold and 0.61 V hot, and
       at ss, −40 °C, 1.71 V the divider stopped at 4.0 GHz.
     - high
     - A replica bias that holds the CML stages' swing at a fixed fraction of
       VDD across a matched load.
     - divider, counters and div4 rows at all five corners (CI run of
       commit 5a5af4b).
   * - BR-4
     - The divider bench drove the prescaler's buffer from an ideal sine at
       0.5·VDD, 0.3 V a side, while the chip's tank sits at 0.99 to 1.16 V
       and the buffer swings 0.62 to 1.28 V.
     - medium
     - The divider bench drives the prescaler from the core, its coil and
       the buffer, as in the chip.
     - divider bench on the extracted core, coil and buffer, with the
       coil scaled for the points above the top band (datasheet, section
       8).
   * - BR-5
     - One in_window low latches loss and div_en follows it, so clk_out
       stops until software recalibrates, while vctrl carries 33 mV of
       ripple at twice the oscillator frequency.
     - high
     - A window exit is a filtered warning, and loss is latched only on the
       hit rule or a count error.
     - Logic bench cases: one low in_window sample, four low samples, a
       drift to the window edge with the plant's tracker, a railed loop,
       a frame count error; each also as a bring-up code case.
   * - BR-6
     - CTRL = 0x7 written 200 or 700 cycles into the gain measurement: the
       count in flight is taken as the band-8 trial, the loop is released
       at preset 14, and STATUS reads 0x5ea.
     - high
     - A new start or enable low aborts every sub-block.
     - Not built yet, logic revision.
   * - BR-7
     - With automatic relock on, 17 hits after lock send the sequencer to the
       band search and lost never rises.
     - medium
     - Sticky loss bit, cleared only by software.
     - Not built yet, logic revision.
   * - BR-8
     - A 32-cycle hit window written while window_cycle = 40 passes the
       equality compare, and the counter runs about 1 ms to its wrap.
     - medium
     - Compares with >=, or counters cleared on a LOCK_CFG write.
     - Not built yet, logic revision.
   * - BR-9
     - The asynchronous clock group between fb and ref_clk removes the skew
       bound that the Gray-coded count needs.
     - medium
     - A maximum delay below one fb period on the crossing, hold false.
     - Not built yet, logic revision.
   * - BR-10
     - The whole loop on transistors pulled in faster than the split form by
       up to 27% of the step at typical, while model_agreement is measured
       against the split form.
     - high
     - Trace the cause and correct the behavioural oscillator and divider.
     - Not built yet, logic revision (make lock-whole against the split form).
   * - BR-11
     - The lock time holds a constant 2 us of acquisition.
     - low
     - Acquisition measured at each corner.
     - Not built yet, logic revision.
   * - BR-12
     - The pump bench's lowest trim codes were copied from an older run, and
       the 20 mismatch samples ran at code 32 only. At code 18 the same
       samples give 34.4 ps worst against 22.6 ps reported.
     - medium
     - Lowest code from the trim rule on the gain that the bench measures,
       and mismatch at both codes.
     - pump bench figures low_code and the mismatch samples at code 32 and
       the lowest code (CI run of commit 5a5af4b); tests of lowest_code in
       tests/test_pump_measure.py.
   * - BR-13
     - The datasheet said "signed off at the three corners" under a SIGNOFF
       OPEN verdict, and "clk_out held low until lock" beside the open
       power-on pulse row.
     - medium
     - Text corrected. The power-on clear is part of the lock policy.
     - Datasheet and README read against the verdicts of the CI run of
       commit 5a5af4b. div4_power_on_pulse stays pending until the lock
       policy is built.
   * - BR-14
     - cycle_charges, zero_and_slope, pulse_width, clk_out_errors,
       pump_step, the overlap sums, the divider's ratio and mc margins and
       the drift window distance had no known-answer test. merge_fingers
       dropped m=2 and rewrote units on inputs other than Magic's.
     - medium
     - Known-answer, swapped-edge and garbled-input tests for each.
       merge_fingers keeps m=, units and capacitors and refuses what it
       cannot read.
     - pytest: tests/test_pump_measure.py, test_loop_measure.py,
       test_vco_measure.py, test_divider_bench.py, test_div4_bench.py,
       test_counters_bench.py, test_drift_measure.py and
       test_merge_fingers.py.

6. Review of the revision
=========================

The revision of the plan for the range, temperature tracking, the lock
policy, the logic and the fractional-N mode was read against the
requirements, the whole plan and the cases above. Each case below was worked
by arithmetic.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 26 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R10-1
     - A tracker centred on VDD/2 pulls a lock accepted at 0.63 V by 0.225 V
       at 1.71 V. The gain measured at the lock point no longer holds, and
       the pull offsets the phase by 56 to 61 ps.
     - high
     - Track against the held preset tap.
     - The tracker's reference is the preset's selected tap. Model bench,
       bandwidth_after_swing and phase_margin_after_swing from a lock at
       each window end, pending (design failures, 14.3 and 14.9); the
       tracking bench's tracking_disturbance at the sign-off corners.
   * - R10-2
     - A MASH 1-1-1 clocked at 125 MHz through this loop's \|H\|² gives about
       4.9 ps rms over 10 kHz to 62.5 MHz.
     - high
     - The fractional mode's own loop setting or quantisation cancellation,
       chosen by the model first.
     - Not built yet, fractional-N mode.
   * - R10-3
     - P = 14 gives N ≥ 28, short of the N = 27 that a 0.5% down-spread at
       3.875 GHz needs, and P and S loaded from the register port can load
       one mixed ratio.
     - high
     - P = 13, and P and S from one fb-clocked register.
     - Not built yet, fractional-N mode.
   * - R10-4
     - A one-sided pump under ±500 ps of modulator phase error needs a bleed
       of about 9% of Icp, which in integer mode gives about 700 ps of static
       phase error and a −28 dBc spur.
     - high
     - Bleed switched by the fractional-mode bit, pump rows judged with the
       switch off.
     - Not built yet, fractional-N mode.
   * - R10-5
     - Lock, div_en and the register port are clocked by ref_clk, so a
       stopped reference leaves lock high while vctrl falls to 0 V and
       clk_out runs unqualified.
     - high
     - A reference-activity check in the fb domain clears the ÷4 enable.
     - Logic bench case with the reference stopped while locked: div_en
       cleared 11 fb edges after the last reference edge (bound 8 to 12),
       the stopped bit and loss once it returns; a bring-up code case.
