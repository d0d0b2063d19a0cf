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

``step_response(params, initial_error_s, cycles)`` gives the timing error at
each reference edge after a phase step, starting with exactly the step at
edge 0. The loop bench compares it with its settling run. An oscillator that
starts off frequency is given as ``initial_frequency_error_hz``, which adds a
phase ramp of −T²Δf/N a cycle.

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
R2 thermal noise    V²/Hz            ``|Z_C3 / (R2 + Z_C2 + Z_C3)|² |2π Kvco / s|² |E|²``
=================== ================ ==========================================

Jitter is integrated by the timing-jitter relations of Gardner, appendix 7E:
the rms jitter is ``sqrt(∫ S_phi df) / (2π f0)`` over 10 kHz to 62.5 MHz at
4.000 GHz, with ``S_phi = 2 L(f)``. Each interval of the frequency grid is
integrated as a power law, which is exact for the ``f^−n`` shapes of phase
noise. The reference is taken as a 125 MHz crystal oscillator whose phase
noise is a −150 dBc/Hz floor at every offset in the band.

The PFD and its reference path add a timing-noise source that takes the
reference transfer, and is kept apart from the crystal floor in the budget.
The model bench computes the sources at the jitter row's corner,
ss_125C_1v71, only, on the extracted oscillator core, at each of the four
N = 32 targets, and prints the worst total as ``jitter_ps`` with each source's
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
the CI sign-off run of commit e6b7d73. Bandwidth and margin are the worst
over the eight targets. The jitter is computed at ss_125C_1v71 only, where
its row stands.

============================== ============== ============== ==============
Figure                         tt_025C_1v80   ss_125C_1v71   ff_n40C_1v89
============================== ============== ============== ==============
Bandwidth, worst (MHz)         2.73           2.88           2.87
Bandwidth, range (MHz)         2.73 to 2.98   2.88 to 2.97   2.87 to 3.02
Phase margin, worst (deg)      61.4           60.5           60.4
Lock time from power-up (µs)   21.6           21.6           21.6
Kvco at lock (MHz/V)           213 to 277     222 to 267     240 to 280
Pump code                      18 to 21       19 to 23       17 to 20
Pump slope g                   1.03 to 1.04   1.06 to 1.07   0.96 to 1.01
R2 (kΩ)                        10.58          12.63          8.88
C2 (pF)                        22.41          25.07          19.87
C3 with loads (pF)             1.40 to 1.49   1.49 to 1.61   1.35 to 1.41
PFD on-time (ps)               175            220            140
Jitter, all sources (ps)       not run        0.690          not run
Oscillator points run          31             29             29
CPU time (s)                   194            696            236
============================== ============== ============== ==============

Every crossover lies inside the 2.7 to 3.3 MHz budget and at least 0.33 MHz
inside the 2.4 to 3.6 MHz limits. The spread that remains comes from the pump
slope at the zero-charge offset (up to 1.07 of Icp) and from the local gain
at low lock voltages, which exceeds the mean gain over the ±2 code span that
the trim measures. The datasheet, section 10, gives the jitter by source.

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

6. Interface
============

The loop bench calls the functions in the table below at its own corner. A
corner is benches/ngspice_run.Corner, and every function that simulates
raises an error when a run fails or its output is missing.

============================== ==================================== ==============================
Function                       Arguments                            Returns
============================== ==================================== ==============================
loop_model.step_response       params, initial_error_s, cycles,     fb − ref at each reference
                               initial_frequency_error_hz (0)       edge (s)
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
