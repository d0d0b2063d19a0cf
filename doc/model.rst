.. ============================================================================
.. model.rst : phase-domain model of the loop
.. ============================================================================

=====================
Denim-Tank loop model
=====================

1. Design
=========

The model is the sampled charge-pump loop of Gardner, Phaselock Techniques,
chapter 12. Each reference edge the pump delivers the charge
``q = Icp g dt``, where ``dt`` is the timing error fb minus ref and ``g`` is
the pump's small-signal charge slope as a share of its DC current. The
filter is R2 in series with C2, with C3 across both, so

``Z(s) = (1 + s tau2) / (s (C2 + C3) (1 + s tau3))``, with
``tau2 = R2 C2``, ``tau3 = R2 C2 C3 / (C2 + C3)`` and ``b = 1 + C2/C3``.

A charge ``q`` raises the integral of vctrl by
``q w(t) = q (t + (tau2 − tau3)(1 − exp(−t/tau3))) / (C2 + C3)``, and the fb
edge of cycle ``k`` moves by ``Icp g Kvco T w(kT − td) / N``. The sum of these
over ``k`` is the open loop ``G(z)``, a rational function with a double pole
at ``z = 1`` and a pole at ``exp(−T/tau3)``. Then ``H = G/(1 + G)`` and
``E = 1/(1 + G)``. The delay ``td`` is the divider delay plus half the PFD
on-time, since the net charge of a small error arrives while both pump
branches switch.

Between zero and pole the loop gain is ``K/s`` with
``K = Icp g Kvco R2 (b − 1) / (b N)`` (Gardner, section 12.3). The averaged
loop ``Icp g Kvco Z(s) exp(−s td) / (N s)`` is kept beside the sampled one for
the known-answer tests. The bandwidth is the lowest frequency at which
``|G|`` is one, and the phase margin is 180° plus the phase of ``G`` there.
At the design point the sampled margin is 0.44° below the averaged one,
because the pole at 13.4 MHz smooths each charge well before the next edge.

The temperature tracker integrates vctrl against the held preset tap onto
its capacitor Ct, ``vtrack = gm (vctrl − vref) / (s Ct)``, and vtrack drives
a varactor of gain Kt in the core. Seen from vctrl the oscillator's gain is
then ``Kvco (1 + w_t / s)`` with ``w_t = Kt gm / (Kvco Ct)``. In the sampled
loop the tracker adds ``w_t`` times the integral of ``w(t)``, whose samples
at ``kT − td`` hold ``k²``, ``k``, a constant and the same exponential, so
``G(z)`` gains a third pole at ``z = 1``. ``G`` is evaluated on the unit
circle term by term, each over its own power of ``z − 1``, because the
polynomial form loses its digits to cancellation below about 10 kHz. With
``w_t`` at zero every figure is the loop's without the tracker. At
``w_t = wc/50`` the tracker's zero takes ``atan(1/50) = 1.15°`` of margin
and moves the crossover by under 0.1%.

``step_response(params, initial_error_s, cycles)`` gives the timing error at
each reference edge after a phase step, starting with exactly the step at
edge 0. The loop bench compares it with its settling run. An oscillator that
starts off frequency is given as ``initial_frequency_error_hz``, which adds a
phase ramp of −T²Δf/N a cycle, and ``frequency_ramp_hz_per_s`` a frequency
that moves on from there at a fixed rate. ``error_response`` takes any fb
timing disturbance, one value a cycle.

2. Noise and jitter
===================

Each source reaches the oscillator phase through its own transfer, as listed
in the table below.

=================== ================ ==========================================
Source              Unit             Transfer to the oscillator phase
=================== ================ ==========================================
Reference           rad²/Hz at fref  ``N² |H|²``
Divider             rad²/Hz at fb    ``N² |H|²``
Oscillator          rad²/Hz          ``|E|²``
Pump current        A²/Hz            ``|2π N H / (Icp g)|²``
R2 thermal noise    V²/Hz            ``|Z_C3 / (R2 + Z_C2 + Z_C3)|² |2π Kvco (1 + w_t/s) / s|² |E|²``
Tracker             V²/Hz at its     ``|2π Kvco w_t / s²|² |E|²``
                    input
=================== ================ ==========================================

The tracker's source is its output noise current over gm², since a current
``i`` into Ct moves the frequency by ``Kt i / (s Ct)`` and ``Kt gm / Ct`` is
``Kvco w_t``.

Jitter is integrated by the timing-jitter relations of Gardner, appendix 7E:
the rms jitter is ``sqrt(∫ S_phi df) / (2π f0)`` over 10 kHz to 62.5 MHz at
4.000 GHz, with ``S_phi = 2 L(f)``. Each interval of the frequency grid is
integrated as a power law, which is exact for the ``f^−n`` shapes of phase
noise. The reference is taken as a 125 MHz crystal oscillator whose phase
noise is a −150 dBc/Hz floor at every offset in the band.

The PFD and its reference path add a timing-noise source that takes the
reference transfer, and is kept apart from the crystal floor in the budget.
The model bench computes the sources at the jitter row's corners,
ss_125C_1v71 and ss_n40C_1v71, only, on the extracted oscillator core, at
each of its N = 32 targets (two in CI, four in make model-targets), and
prints the worst total as ``jitter_ps`` with each source's
part as ``jitter_<source>_ps``. It writes the phase noise of every source
through its transfer into ``phase_noise.csv`` in the corner's run folder.
The sources are estimates, because ngspice has no periodic noise analysis and
its devices are silent in transient. They are taken as follows.

- Oscillator: two copies of the oscillator with coil, core, buffers and load
  stand-ins run side by side in one transient at 200 steps a cycle. One copy
  takes 44 charge kicks of 0.4% of q_max into tp or tn, and the shift of its
  zero crossings against the other gives the impulse sensitivity function of
  each node. A DC current into both tank nodes gives the settled common-mode
  sensitivity. At 16 points of the cycle, ideal sources hold the tank at the
  waveform's voltages and ``.noise`` gives the noise currents into it, coil
  loss included. The effective ISF weights the noise near the carrier into
  the 1/f² region and the noise near DC into the region below it (Hajimiri
  and Lee, "A General Theory of Phase Noise in Electrical Oscillators";
  Gardner, Phaselock Techniques, chapter 9).
- Pump: ``.noise`` of the pump output with UP and DN both on at the lock
  voltage and pump code, gated by the on-time. White noise scales with the
  duty and the slow part with its square, and the off-state noise is added
  for the rest of the period.
- PFD with its reference path, and divider: each stage is held at its
  switching point by a DC servo, and its output noise voltage is divided by
  the edge slope of a short transient and folded to the 125 MHz edge rate.
  Fourteen stages lead from ref and fb to the pump switch gates, and twelve
  from the tank to fb.
- R2: 4kTR at the corner's temperature.

3. Parameters
=============

The model bench measures every parameter at the corner through
benches/blockparams.py, at the points the calibration visits. The table below
gives each parameter and its run.

=================== ===========================================================
Parameter           Measurement
=================== ===========================================================
Kvco                oscillator with coil and buffer loads at the lock voltage,
                    started from the settled tail and ib nodes, vctrl stepped
                    ±30 mV over five windows, step fitted with a level, slope
                    and curvature of the remaining start-up drift
Port capacitance    the same run, charge drawn by vctrl over whole cycles
R2, C2, C3 of lpf   AC run of the lpf cell at the lock voltage, three-element fit
Lock loads on vctrl AC run of the idle pump, the preset buffer switched off, the
                    window monitor and the vctrl wire estimate, 1 to 30 MHz
Icp                 DC current of the pump at the trim code and lock voltage,
                    UP and DN both on into a forced vctrl
g                   PFD, pump and filter with every lock load, fb scanned over
                    ±40 ps in 10 ps steps, slope within 20 ps of the
                    zero-charge offset over Icp (the pump bench's scan)
PFD on-time         UP high time at zero offset in the same run
Divider delay       left at zero; its 0.55 ns at typical costs about 0.5°
Kt                  oscillator (band, vctrl, vtrack) points at the lock
                    voltage, chord over vtrack = VDD/2 ± 30 mV
gm, Ct, noise       the tracker bench's own runs of the tracker cell
=================== ===========================================================

The calibration is the logic's own (denim/calibration.py), applied to
oscillator runs of exactly the bands and preset voltages it asks for. All
targets calibrate together, and the windows that each one needs next run as
one band sweep in one ngspice process a round, each round starting from the
core's tail and ib nodes where the last one left them. Targets are moved across one band step (1.38%)
at −3/8, −1/8, +1/8 and +3/8 of a step, for N = 31 and 32. C3 is the lpf
capacitor plus the loads plus the port capacitance at each lock voltage. The
pump slope is measured at the lowest and highest lock voltage and taken as a
straight line between them. The lock time is the logic's event model on the
same counts.

4. Figures
==========

Every figure below is model, with parameters measured on the extracted
oscillator core and the other blocks' schematics, from the model bench in
the CI run of commit db054d1 (denim_tank at the first three corners and
denim_range at the last two). Bandwidth, margin and lock time are the worst
over the four targets that CI runs. The jitter is computed at ss_125C_1v71
and ss_n40C_1v71 only, where its row stands, over the two N = 32 targets.

============================== ============== ============== ============== ============== ==============
Figure                         tt_025C_1v80   ss_125C_1v71   ff_n40C_1v89   ss_n40C_1v71   ff_125C_1v71
============================== ============== ============== ============== ============== ==============
Bandwidth, worst (MHz)         2.81           2.86           2.76           2.23           2.71
Bandwidth, range (MHz)         2.81 to 2.95   2.86 to 2.91   2.76 to 2.87   2.23 to 2.73   2.71 to 2.79
Phase margin, worst (deg)      60.2           59.6           59.3           62.6           58.7
Lock time, worst (µs)          21.9           21.9           21.9           25.3           22.8
Kvco at lock (MHz/V)           183 to 217     203 to 217     177 to 198     85 to 189      183 to 200
Pump code                      23 to 26       24 to 25       24 to 25       25 to 61       25 to 27
Pump slope g                   1.01 to 1.05   1.04 to 1.05   0.95           0.98 to 1.01   0.96
R2 (kΩ)                        10.58          12.63          8.88           11.59          9.67
C2 (pF)                        22.41          25.07          19.87          25.07          19.87
C3 with loads (pF)             1.48 to 1.58   1.58 to 1.68   1.41 to 1.44   1.35 to 1.48   1.46 to 1.54
PFD on-time (ps)               153            203            124            202            190
Jitter, all sources (ps)       not run        0.632          not run        0.530          not run
Oscillator points run          27             35             30             35             24
CPU time (s)                   400            821            391            842            285
============================== ============== ============== ============== ============== ==============

At four corners every crossover lies inside the 2.7 to 3.3 MHz budget and at
least 0.31 MHz inside the 2.4 to 3.6 MHz limits. At ss_n40C_1v71 the N = 32
target at +3/8 of a band step locks on band 6 at 0.649 V, where the trim's
chord over ±2 preset codes reads more gain than the slope at the lock, and
it crosses at 2.23 MHz, below the limit (design failures, section 14.12).
The same corner has the two lowest gains, 85 and 114 MHz/V, where the trim
sets codes 61 and 50 and the crossovers are 2.58 and 2.73 MHz. The spread that remains elsewhere
comes from the pump slope at the zero-charge offset (0.95 to 1.05 of Icp)
and from the local gain at low lock voltages. The datasheet, section 10,
gives the jitter by source.

5. Model cases
==============

The model cases in tests/test_model_cases.py run the logic's calibration on
the tuning tables of the oscillator bench (tests/cases/tuning, schematic) and
evaluate the loop with the design filter, the pump unit current scaled with
VDD, and C3 following the varactor port from 0.71 pF at VDD/4 to 0.22 pF at
3VDD/4. The table below gives each case and its result from pytest on commit
9a9188b.

====================================== ==========================================
Case                                   Result
====================================== ==========================================
Targets across a band step, N = 31     met at every corner
and 32, each corner
Pump slope 0.9 and 1.1 of Icp          met at every corner, 2.71 to 3.51 MHz
                                       (ff_n40C_1v89 on codes 16 to 20)
Calibrated at −40 °C and run at        every one of the 20 cases loses lock, the
125 °C at 1.71 V, and the reverse,     band leaving the vctrl window (listed
targets at ±1/2, ±1/4 and 0 of a step  misses, tied to drift_reserve)
Kvco 80 to 300 MHz/V, VDD 1.71 to      crossover 2.73 to 3.30 MHz over 120 cases,
1.89 V, ±1 count in both gain          all inside the 2.7 to 3.3 MHz budget
windows, ±5% pump current
====================================== ==========================================

The trim cases reach 300 MHz/V, above the highest gain at which any tuning
table locks a target (283 MHz/V), and a case checks that bound on every table.
A listed miss is marked as an expected failure and printed by pytest, so it
does not fail CI while its cause stays open.

6. Temperature tracking
=======================

6.1 Rows with the tracker
-------------------------

The model bench closes every target's loop with the tracker on. Kt is the
chord of the oscillator's frequency over vtrack = VDD/2 ± 30 mV at the lock
voltage, run as (band, vctrl, vtrack) points in one ngspice process, and gm
and Ct come from the tracker bench's ``measure`` at the corner. The rows
below are the project's own, in signoff/parts/model.toml.

========================== ================================================
Row                        Figure
========================== ================================================
tracking_crossover         largest ``f_t / fc`` over the targets, in percent,
                           at most 2
bandwidth_after_swing      worst crossover after the swing, 2.4 to 3.6 MHz
phase_margin_after_swing   worst margin after the swing, at least 55°
========================== ================================================

For the swing rows the logic's pump trim runs with the preset forced to
code 0 (VDD/4) and to code 15 (3VDD/4) in each band of the N = 32 targets,
at the corner's temperature. The tracker then holds vctrl at that tap while
the die moves to the other end of −40 to 125 °C (both ends at 25 °C). The
pump code and Icp stay as calibrated, and Kvco becomes the gain measured at
the corner scaled by the ratio of two ±30 mV chords, one at each
temperature, so that both ends are read by the same run. Kt is the chord at
the other temperature. Icp, g and C3 are taken at the corner's temperature.

6.2 Tuning tables over temperature
----------------------------------

tools/tuning_tables.py with ``--tracked`` writes tests/cases/tuning_temperature,
one table a condition, from (band, vctrl, vtrack) point sweeps of the
oscillator with its coil, buffers and divider loads, each naming the commit
it ran on. The conditions are tt at −40, 0, 25, 85 and 125 °C, each at
1.71 and 1.89 V, ss at 1.71 V and 125 °C, and ff at 1.89 V at −40 and
125 °C, all on the extracted core of commit 6e18741. The model's ramp reads
the tt tables only. The point sweep at ss, 1.71 V and −40 °C stopped on a
tank swing of 0.273 V at band 0, VDD/2 and vtrack at VDD/10, below the
0.3 V that counts as running, so that table is not written (design
failures, section 14.10). Each table holds three kinds of row, as listed
below.

======== ===================================================================
Kind     Points
======== ===================================================================
vctrl    every band at the 16 taps and VDD/2, vtrack = VDD/2
vtrack   every band at vctrl = VDD/2, vtrack from VDD/10 to 9VDD/10 in
         steps of VDD/15
cross    bands 2, 8 and 14 at taps 2 and 13, vtrack at 0.2 and 0.8 VDD
======== ===================================================================

Both varactors load the same tank, so their capacitances add and
``1/f²(v, t) = 1/f²(v, mid) + 1/f²(mid, t) − 1/f²(mid, mid)``.
denim.tracking.TrackingTable holds each curve as a monotone cubic in 1/f²
and gives the frequency at any point by that sum. The cross points check
it, and the centre point, run once in each sweep, checks the runs' own
repeatability.

6.3 Ramp run
------------

At tt_025C_1v80 the model bench ramps the die from one end of −40 to 125 °C
to the other and back in 2 ms (250,000 reference cycles), calibrated at the
start, for both starting ends and both supplies, on the tt tables straight
between temperatures. Each cycle the pump charge of the last edge's error
lands after the loop delay, the filter and the tracker integrate exactly
between charges, vtrack stops at its range ends, and the fb edge moves by
the cycle's mean frequency error read from the tables. The lock detector's
rules run on the same cycles: more than 16 hits in a 64-cycle window or a
256-cycle frame outside 256 ± 1 fb edges latch loss and gate clk_out, and
four samples in a row outside the vctrl window make one warning.

A ramp of 165 °C in 1 ms is many times faster than a die heats, and it is
still slow against the loop: each way lasts about 190 of the tracker's
time constants (5.3 µs at typical). While the drift runs at a rate R, vctrl trails the tap by
``R / (Kvco w_t)`` and the PFD error follows the same rate, so a slower
ramp gives smaller figures than the ones printed here.

6.4 Analog against digital
--------------------------

tools/tracking_choice.py prints the numbers that decide between the two
forms of section 10.4 of the architecture from the model bench's loops at a
corner (model_loop.json in its run folder) and the tables at the
temperature ends. The digital form is taken as a DAC of 6 to 8 bits that
spans the drift both ways and steps at most once a lock frame, and its
disturbance is the peak PFD error of one LSB step with the tracker's path
off. The analog form's disturbance is the peak PFD error while the tracker
pulls vctrl in from one preset step (VDD/30), the largest offset that the
calibration leaves.

6.5 Figures
-----------

The figures below are model, from the model bench on the extracted core and
the other blocks' schematics at commit bec381e, with the pump deck's preset
instance given its vref and vmid ports in the run's copy, and from the
tables of commit d25a029. The tables' cross points miss the sum by 0.12 to
0.21% (1167 to 2084 ppm), and the centre point of the two sweeps differs by
up to 0.11% (cold, 1.71 V), so about half of that miss is the runs' own
repeatability. The ss and ff tables miss by 0.11 to 0.18% except cold on
the slow corner, where the cross points miss by 0.65% and the centre point
repeats within 0.19%.

=================================== ============== ============== ==============
Figure                              tt_025C_1v80   ss_125C_1v71   ff_n40C_1v89
=================================== ============== ============== ==============
Bandwidth, worst (MHz)              3.18           2.82           2.78
Phase margin, worst (deg)           59.9           59.6           58.7
Kt at lock (MHz/V)                  441 to 490     472 to 518     427 to 474
gm (µS) and Ct (pF)                 1.52, 14.9     1.27, 16.7     1.80, 13.2
f_t / fc, worst (%)                 1.03           0.79           1.40
Bandwidth after the swing (MHz)     0.77           0.53           2.09
Phase margin after the swing (deg)  5.8            −22.2          55.2
Jitter, all sources (ps)            not run        0.581          not run
Jitter, tracker (ps)                not run        0.057          not run
CPU time (s)                        427            971            419
=================================== ============== ============== ==============

The swing rows miss at every corner. At 3VDD/4 the varactor is flat, the
trim clamps the pump at code 61, and cold Kvco falls to 4.7 to 12 MHz/V.
w_t grows as 1/Kvco, to 0.6 to 1.2 MHz, so the tracker itself takes the
margin. At VDD/4 the crossover leaves the limits on the other side, 2.29 MHz
at 125 °C at typical and 3.70 MHz at −40 °C at the slow corner. Without the
tracker the typical cold case at code 15 gives 0.66 MHz and 40.8°. On the
1.71 V tables with the pump's nominal current a code, a lock held at code 4
keeps 2.91 to 3.40 MHz and 59.9° or more, and one at code 11 gives 2.12 MHz
cold and 3.91 MHz hot.

The ramp run at typical gives the figures in the table below, worst over
its four runs.

============================================== =============
Figure                                         Ramp run
============================================== =============
Losses latched                                 0
clk_out gated cycles                           0
Window warnings                                0
Cycles with vtrack at a range end              183,481
Smallest range margin (%)                      0
Largest PFD timing error (ps)                  4.86
Largest vctrl distance from the tap (mV)       413
============================================== =============

Calibrated cold, the drift runs the tracker to its upper end at both
supplies, and vctrl takes the rest, 413 mV from the tap at 1.71 V. Started
hot the smallest margin is 33.7% at 1.71 V and 42.7% at 1.89 V. The tables
give a drift of up to 329 MHz at a fixed band, tap and vtrack between the
temperature ends, and vtrack covers 408 MHz from VDD/10 to 9VDD/10, so with
30% margin it holds about 143 MHz each way.

The numbers of the choice follow, from tools/tracking_choice.py on the typical
run and the tt tables.

=============================================== ==============================
Figure                                          Value
=============================================== ==============================
Drift to cover (MHz)                            329
Range of vtrack, VDD/10 to 9VDD/10 (MHz)        408
f_t / fc (%)                                    1.03, against at most 2
Digital, one LSB step (6, 7, 8 bits)            118, 59.2, 29.6 ps
Digital, LSB toggled every frame, rms           34.9, 17.5, 8.7 ps
Analog, pull-in from VDD/30                     8.5 ps (8.4 ps at ss_125C_1v71)
Analog, tracker noise                           50 fs (57 fs at ss_125C_1v71)
=============================================== ==============================

Against the 10 ps that a tracking action may move the PFD error, a digital
form needs an LSB near 0.8 MHz, 10 bits over this drift, while the analog
form stays inside it at this crossover.

7. Interface
============

The loop bench calls the functions in the table below at its own corner. A
corner is benches/ngspice_run.Corner, and every function that simulates
raises an error when a run fails or its output is missing.

============================== ==================================== ==============================
Function                       Arguments                            Returns
============================== ==================================== ==============================
loop_model.step_response       params, initial_error_s, cycles,     fb − ref at each reference
                               initial_frequency_error_hz (0),      edge (s)
                               frequency_ramp_hz_per_s (0)
loop_model.error_response      params, disturbance_s                fb − ref for an fb timing
                                                                    disturbance (s)
blockparams.loop_parameters    corner, n, band, lock_v, pump_code,  LoopParameters at one lock
                               preset_code, tag                     point
blockparams.oscillator_at_lock corner, points, tag                  Kvco, port capacitance,
                                                                    frequency and tank common
                                                                    mode of each (band, vctrl)
blockparams.filter_and_loads   corner, vctrl, preset_code           R2, C2, C3 of the lpf cell
                                                                    and the lock loads on vctrl
blockparams.pump_slope         corner, code, vctrl, tank_common,    g, Icp and the PFD on-time
                               tag
============================== ==================================== ==============================
