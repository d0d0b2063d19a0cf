.. ============================================================================
.. datasheet.rst : Denim-Tank figures by block and corner
.. ============================================================================

====================
Denim-Tank datasheet
====================

1. Description
==============

Denim-Tank multiplies a 125 MHz reference to 3.875 or 4.000 GHz in an LC
oscillator and drives the switch fabric through a divide-by-4. The loop is a
type-2, third-order charge-pump loop (Gardner, Phaselock Techniques, chapter
12) with a crossover near 3 MHz and a pole ratio of 20. A 4-bit bank and an
nfet varactor tune the oscillator, a CML divide-by-2/3 prescaler with TSPC
program and swallow counters closes the loop, and a 6-bit ratiometric pump DAC
holds the bandwidth as the oscillator gain moves. Logic clocked by the
reference calibrates the band, the lock voltage and the pump code. The
oscillator core is drawn, and every bench that simulates it runs its
extracted netlist. Every other block is simulated as its schematic, and
every model figure comes from the phase-domain model fed parameters measured
on those benches. Each figure names its run, most of them the CI run of
commit 5a5af4b at the five corners of section 2.

2. Operating conditions
=======================

Every row of the specification is judged at the five corners below. The
three sign-off corners pair cold with the high supply and hot with the low
one (configuration denim_tank). The two range corners take the other pairing
with R and C at the matching end, so that the five together bound every
combination of process, supply, temperature and passives that the ranges
allow (configuration denim_range).

=============== ======= ============ ============= ========================== ===========
Corner          Process Supply (V)   Temperature   Resistors and capacitors   Set
=============== ======= ============ ============= ========================== ===========
tt_025C_1v80    tt      1.80         25 °C         nominal                    sign-off
ss_125C_1v71    ss      1.71         125 °C        high                       sign-off
ff_n40C_1v89    ff      1.89         −40 °C        low                        sign-off
ss_n40C_1v71    ss      1.71         −40 °C        high                       range
ff_125C_1v71    ff      1.71         125 °C        low                        range
=============== ======= ============ ============= ========================== ===========

3. Ports
========

The IP's own ports are listed in the table below. The coil connects between
tp and tn outside the drawn core.

============================ ========= =========================================
Port                         Direction Description
============================ ========= =========================================
vdd, vss                     supply    1.8 V ±5%
ref_clk                      input     125 MHz CMOS reference
rst_n                        input     asynchronous reset, released on ref_clk;
                                       also the power-on clear of the ÷4
reg_addr[3:0]                input     register address, ref_clk domain
reg_wdata[15:0], reg_write   input     register write data and strobe
reg_rdata[15:0]              output    register read data, follows reg_addr
clk_out                      output    fabric clock, oscillator ÷4, held low
                                       until the first lock, after a latched
                                       loss and while the reference is stopped
lock                         output    lock indicator
tp, tn                       analog    tank nodes, to the coil
============================ ========= =========================================

4. Register summary
===================

The registers sit on a 16-bit port in the ref_clk domain. The table below
summarises them, and the register map (Denim-Tank register map, section 2)
gives every field with its reset value.

======= ========= ============================================================
Address Register  Contents
======= ========= ============================================================
0x0     CTRL      enable, N select (31 or 32), start calibration, automatic
                  relock
0x1     STATUS    sequencer state, locked, lock lost, calibration done,
                  calibration failed, failure reason, window warning, tracker
                  low and high ends, reference stopped (the last four sticky,
                  cleared by writing 1)
0x2     BAND      band in use, override
0x3     PRESET    lock-voltage preset code in use, override
0x4     ICP       pump code in use, override
0x5     DIVIDER   program and swallow counts in use, override
0x6     LOCK_CFG  lock persistence, hit window, hit limit, lock time-out
0x7     COUNT     fb edges and residue of the last frequency window
======= ========= ============================================================

5. Loop design
==============

The loop follows Gardner's charge-pump analysis (Phaselock Techniques,
section 12.3). The filter is R2 in series with C2, shunted by C3, so the
pole ratio b = 1 + C2/C3 and the gain carries the factor (b − 1)/b. The
crossover sits at the geometric mean of zero and pole, where the phase
margin peaks. The pump unit current is a fraction of VDD over a res_high_po
segment matched to R2, and the oscillator gain is measured between two
preset voltages centred on the lock voltage, so the trim holds the crossover
against supply, sheet resistance and mobility. The design values are given
in the table below.

============================ ===================================================
Parameter                    Value
============================ ===================================================
Crossover                    3.0 MHz design, 2.4 to 3.6 MHz window
Pole ratio b                 20
R2                           10.6 kΩ, res_high_po
C2                           22.4 pF, four MIM plates of 5.6 pF
C3                           0.58 pF MIM, with the varactor port, pump output,
                             preset buffer, window monitor and route 1.48 to
                             1.58 / 1.58 to 1.68 / 1.41 to 1.44 / 1.35 to
                             1.48 / 1.46 to 1.54 pF at the lock points
Pump current                 12.5 µA a code, code 32 (400 µA) at 150 MHz/V
Pump codes at lock           28 / 24 / 27 / 53 / 26 at 4.000 GHz (tt / ss / ff
                             / ss cold / ff hot)
Oscillator gain at lock      183 to 217 / 203 to 217 / 177 to 198 / 85 to
                             189 / 183 to 200 MHz/V, extracted core
Band search                  preset code 5 (0.42 VDD), below the flat top of
                             the varactor when cold
Usable vctrl                 VDD/4 to 3VDD/4, window monitor trips there
============================ ===================================================

The pump codes are from the loop bench, and the gains and C3 at lock from
the model bench's four targets, in the CI run of commit db054d1 (extracted
core). The MIM part of C3 is from the filter bench of the same run. At ss
cold the loop bench locks band 6 at 0.862 V, where the gain is 91 MHz/V, so
the trim sets code 53.

6. Results by corner
====================

The table below gives every row of the specification at the five corners,
from the CI run of commit 781636b on a clean clone (configurations
denim_tank and denim_range side by side). The figures run tt / ss / ff /
ss_n40C_1v71 / ff_125C_1v71. The oscillator core is the extracted netlist of
the drawn core, with its lvt and native tracking pairs, in every bench that
holds it, and the other blocks are schematics. Model figures come from the
phase-domain model fed the parameters that its bench measured at that
corner, over four targets (section 7.5 gives all eight from make
model-targets). Rows not met stand in the pending list (signoff/pending),
which CI prints. vco_core ends SIGNOFF PASS and denim_tank and denim_range
end SIGNOFF OPEN, so the design as a whole is not signed off.

.. list-table::
   :header-rows: 1
   :widths: 22 12 40 16 10

   * - Row
     - Limit
     - tt / ss / ff / ss cold / ff hot
     - Bench, kind
     - Status
   * - bank_low
     - ≤ 3.85 GHz
     - 3.615 / 3.490 / 3.691 / 3.788 / 3.556 GHz
     - vco, extracted
     - met
   * - bank_high
     - ≥ 4.03 GHz
     - 4.234 / 4.147 / 4.259 / 4.431 / 4.090 GHz
     - vco, extracted
     - met
   * - band_overlap
     - ≥ 1 MHz
     - 81.8 / 75.2 / 90.5 / 26.3 / 85.4 MHz
     - vco, extracted
     - met
   * - bandwidth
     - 2.4 to 3.6 MHz
     - 2.81 to 2.95 / 2.86 to 2.91 / 2.76 to 2.87 / 2.23 to
       2.73 / 2.71 to 2.79 MHz over four targets
     - model, extracted
     - not met at ss cold,
       pending
   * - phase_margin
     - ≥ 55°
     - 60.2 / 59.6 / 59.3 / 62.6 / 58.7°
     - model, extracted
     - met
   * - lock_time
     - ≤ 30 µs
     - 21.9 / 21.9 / 21.9 / 25.3 / 22.8 µs
     - model
     - met
   * - jitter
     - ≤ 1.5 ps (stretch 1.1 ps)
     - 0.632 ps at ss, 0.530 ps at ss cold
     - model, extracted
     - met, stretch met
   * - ref_spur
     - ≤ −42 dBc (stretch −45 dBc)
     - −64.5 / −63.7 / −65.7 / −62.6 / −62.9 dBc
     - pump, schematic
     - met, stretch met
   * - static_phase_error
     - ≤ 50 ps
     - 27.8 / 26.5 / 28.5 / 31.3 / 40.4 ps, code 32 and the lowest code
     - pump, schematic
     - met
   * - static_phase_error_mismatch
     - ≤ 50 ps
     - 41.9 ps worst of 20 samples at tt, code 32 and the lowest code
     - pump, schematic
     - met
   * - lock_typical
     - ≤ 50 ps
     - 2.72 ps at tt
     - loop, extracted
     - met
   * - lock_corners
     - ≤ 50 ps
     - 2.72 / 16.3 / 11.2 / 8.69 / 14.5 ps
     - loop, extracted
     - met
   * - model_agreement
     - ≤ 20%
     - 10.2 / 8.6 / 5.0 / 6.2 / 5.5%
     - loop and model
     - met
   * - power
     - ≤ 36 mW
     - 28.1 mW at tt
     - loop, extracted
     - met
   * - logic_bench, logic_reset
     - 0
     - 0 failures in 49 cases, 0 unknowns
     - logic, RTL
     - met
   * - flow_setup_slack, flow_hold_slack
     - ≥ 0 ns
     - setup 0.275 ns, hold 0.136 ns, worst of slow and fast
     - flow, routed
     - met
   * - flow_violations
     - 0
     - 0
     - flow, routed
     - met

The project also holds rows of its own where the plan needed a figure to
hold. The main ones are given in the table below from the same run. The
pump's on-time, mismatch and PFD range, the support blocks' rows and the
counters' cases are met at every corner, with their figures in section 8
and in the support blocks' sheet. The tracking rows are in section 12.

.. list-table::
   :header-rows: 1
   :widths: 22 12 40 16 10

   * - Row
     - Limit
     - tt / ss / ff / ss cold / ff hot
     - Bench, kind
     - Status
   * - drift_reserve
     - ≥ 0 mV
     - 285 / 228 / 228 mV (sign-off corners)
     - drift, extracted
     - met
   * - track_margin
     - ≥ 30%
     - 43.6 / 27.8 / 52.1% (sign-off corners)
     - drift, extracted
     - not met at ss, pending
   * - pump_slope
     - ≤ 10%
     - 10.02 / 6.58 / 14.37 / 7.99 / 6.56%
     - pump, schematic
     - not met at tt and ff,
       pending
   * - unit_ratio
     - ≤ 20%
     - 5.0 / 4.8 / 4.8 / 15.1 / 6.7%
     - filter, schematic
     - met
   * - divider_fmax
     - ≥ 4.84 GHz
     - 5.3 / 4.84 / 5.3 / 4.84 / 5.3 GHz (highest listed point)
     - divider, extracted core
     - met
   * - divider_mc_margin
     - ≥ 50 ps
     - 151 / 73 / 209 / 127 / 151 ps
     - divider, extracted core
     - met
   * - counters_residue, counters_ratio
     - 0
     - 0 at every corner
     - counters, schematic
     - met
   * - div4_fmax
     - ≥ 4.84 GHz
     - 6.0 / 4.84 / 6.0 / 4.84 / 6.0 GHz
     - div4, schematic
     - met
   * - div4_min_pulse
     - ≥ 450 ps
     - 490 / 494 / 478 / 491 / 487 ps
     - div4, schematic
     - met
   * - split_count, split_sign, clk_out
     - 0
     - 0 at every corner
     - loop, extracted
     - met

drift_reserve and track_margin are judged at the three sign-off corners
only, since the drift bench calibrates and runs at both supplies and both
temperature ends of its own. Section 7.1 gives the loop's lock voltage at
each corner.

7. Loop runs
============

The loop bench finds the band and the lock voltage for 4.000 GHz at each
corner by the calibration's rules, measures the oscillator gain over the lock
preset ±2 codes and sets the pump code by the trim rule (code 32 at
150 MHz/V). The loop then runs in the split form. A settling run with a
behavioural oscillator and divider starts from the preset code with 500 ps of
phase error. Its oscillator takes the tuning curve and the vctrl port
capacitance measured at the corner, and its divider the latency and fb pulse
width of the transistor run. One run of the whole loop on transistors,
started in lock, shows the count, the sign of each correction and the output
clock, and gives the power. The phase-domain model, fed the block parameters
measured at the same corner, is compared with the settling run. The model
starts from the run's own phase error and frequency error at the first
compared edge. The frequency error is vctrl there, less the run's lock
voltage, times the model's Kvco at the lock point.

7.1 Figures
-----------

The table below gives the loop bench's figures from the CI run of commit
781636b, with the extracted oscillator core and its tracking pairs and the
other blocks as schematics. The band search runs at preset code 5
(0.42 VDD), as the logic does, and the behavioural oscillator's cubic weighs
two points at ±30 mV of the lock most (design failures, 13.10 and 13.11).
The in-lock run steps at most 8 ps, and its count is the fb period over the
mean tank period inside it (design failures, 14.14).

======================================== ====== ====== ====== ======= =======
Figure                                   tt     ss     ff     ss cold ff hot
======================================== ====== ====== ====== ======= =======
Band                                     10     13     9      6       14
Preset code                              6      4      5      8       5
Oscillator gain, preset ±2 codes (MHz/V) 173.8  197.4  176.6  91.4    185.0
Pump code                                28     24     27     53      26
Lock voltage target (V)                  0.807  0.649  0.796  0.868   0.709
vctrl port capacitance (fF)              458    704    481    301     637
Initial phase error (ps)                 500.2  499.9  500.2  500.6   499.4
Lock error, last 20 cycles (ps)          2.7    16.3   11.2   8.7     14.5
Static phase error, settling run (ps)    1.6    15.1   −11.0  5.0     −14.4
Start frequency error, model (MHz)       −0.70  −1.61  −2.61  +0.28   +0.11
Model agreement (% of the step)          10.2   8.6    5.0    6.2     5.5
Wrong fb periods (count)                 0      0      0      0       0
Wrong-sign cycles (count)                0      0      0      0       0
Least distance from static error (ps)    108.7  75.6   107.6  92.5    93.7
clk_out errors (count)                   0      0      0      0       0
Power in lock (mW)                       28.1   23.2   34.0   23.5    28.4
CPU time (s)                             522    506    561    575     531
======================================== ====== ====== ====== ======= =======

The lock error is mostly the static phase error of the settling run. The
model still pulls in faster than the settling run at every corner (design
failures, sections 5.9 and 13.11), by at most 10.2% of the step, at tt.
The core with the tracking pairs draws 3.43 mA at tt against 2.65 mA before,
which raised the power in lock from 26.0 to 28.1 mW.

7.2 In-lock run
---------------

The in-lock run starts with vctrl at the lock voltage, the PFD off and a
0.1 V kick on the tank. The counters and div_en are released at 4 ns, and
div_en stays high to the end. The run is paused after the first whole fb
pulse, the reference and the PFD enable are rewritten for the time after the
pause, and the run resumes. The compared reference edges sit on the fb edges
predicted from that pulse and the tank frequency, with fb lagging by 150 ps
beyond the settling run's static phase error for five cycles and leading by
150 ps for five. The reference period therefore equals the fb period at the
pause, about 7.97 ns at typical, where the oscillator at the interpolated
lock voltage runs at 4.014 GHz (loop bench, CI run of commit 781636b,
extracted core). The PFD is enabled in the middle of a time of at
least 1 ns in which both of its inputs are low, and the settling run is
released the same way. The run passes when the checks below hold.

- Every fb period holds 32 oscillator cycles.
- In every compared cycle the vctrl step across the pump pulse has the sign
  of the phase error less the static phase error. The step is a 1 ns mean
  after the pulse less the relaxation trend of the 3 ns before it.
- Every clk_out period after div_en rises holds four oscillator cycles, no
  high or low half is shorter than 450 ps, and no period is missing.

7.3 vctrl in lock
-----------------

In lock, vctrl dips by about 12 mV once every reference cycle. The lock
transient plot, drawn from the typical settling run of the CI sign-off run of
commit e6b7d73 (tools/plot_lock.py), shows one such cycle in its lowest panel,
with the gates of the pump's two output switches. vctrl first rises by 2.7 mV
as dn_on rises, about 300 ps after the reference edge. It falls to −12.0 mV
as up_on falls and the UP switch turns on, stays near that while both
currents flow, and returns as dn_on falls and up_on rises again. The steps
follow the two switch gates in both directions, so they are the switching
charge that the gate swings couple onto vctrl, about 17 fC for the dip. The
node holds the MIM part of C3 (0.58 pF), the varactor port (636 fF at the
typical lock voltage of the extracted core), the pump output, the preset
buffer, the window monitor and the route, about 1.4 pF in all. The charge
returns when the switches turn off, so the dip carries no net charge. The DN
switches were halved to cut the offset at low pump codes (design failures,
3.14), which halved the first rise.

The spur figure takes the 125 MHz part of vctrl. The pump bench's measurement
(one DFT bin over whole cycles after a linear trend is removed) gives 588 µV
over the last 20 cycles of the same run, or −65.3 dBc with the 231 MHz/V of
the lock point, so the DFT sees mostly the dip. The pump bench of the same CI
run gives −69.5 dBc and a static phase error of 13.6 ps at typical, against
10.3 ps for the settling run here. It holds the tank at its common mode and
takes its spur on code 32 with the gain of band 8, so the two spur figures do
not come from the same node and gain. Both lie within the specification's
limit.

In the transistor run of commit de56218 (schematic core), vctrl also carried
a ripple of about 33 mV at 8 GHz, twice the oscillator frequency, which the
behavioural oscillator of the settling run does not have. It was not
measured again on the extracted core.

7.4 Whole loop on transistors
-----------------------------

``make lock-whole`` runs the whole loop on transistors through 1 us of
settling at tt_025C_1v80, from the same preset codes and 500 ps of phase
error as the split form, outside CI. It ran once, at commit 5564fb6
(schematic), which precedes the pump changes of the design failures, notes
3.14 and 7.3. The table below compares its per-cycle phase error with the
split settling run of the same commit (tools/compare_lock.py).

============================== ============== ==============
Figure                         Whole loop     Split form
============================== ============== ==============
Phase error, cycle 0 (ps)      492.9          498.4
Phase error, cycle 5 (ps)      190.9          273.3
Phase error, cycle 13 (ps)     −130.8         4.3
Phase error, cycle 21 (ps)     −202.2         −86.0
Phase error, cycle 60 (ps)     −37.9          −11.2
Lock error, last 20 (ps)       10.5           13.7
Static error, last 20 (ps)     −9.3           12.9
Power in lock (mW)             22.0           22.0
Settling run CPU (s)           4639           167
============================== ============== ==============

The whole loop locks, but it pulls in faster than the split form and
undershoots further. The largest difference is 135 ps at cycle 13, 27% of
the step. The cause is not traced yet (design failures, note 5.10).

7.5 Model at every target
-------------------------

CI runs the model bench at four targets, two of the four shares of a band
step at each N (−3/8 and +1/8 at N = 31, −1/8 and +3/8 at N = 32), so every
share runs once. ``make model-targets`` runs all eight at the sign-off
corners. The table below gives its typical run (make model-targets at
commit eb18605, model, extracted core), which meets every row there, with
the bandwidth over the eight targets 2.75 to 2.96 MHz against 2.81 to
2.95 MHz over the four of CI.

===== ======= ==== ====== ======= ===== ========= ========= =======
N     Share   Band Preset Lock V  Code  Kvco      Crossover Margin
                                        (MHz/V)   (MHz)     (deg)
===== ======= ==== ====== ======= ===== ========= ========= =======
31    −3/8    7    4      0.679   23    199.5     2.809     60.43
31    −1/8    7    5      0.748   24    194.1     2.873     60.75
31    +1/8    7    6      0.818   26    183.3     2.868     61.11
31    +3/8    8    4      0.707   23    201.1     2.815     60.56
32    −3/8    10   6      0.800   25    197.3     2.887     60.96
32    −1/8    11   4      0.702   23    211.7     2.866     60.48
32    +1/8    11   5      0.769   23    205.4     2.754     60.85
32    +3/8    12   4      0.659   23    217.0     2.955     60.19
===== ======= ==== ====== ======= ===== ========= ========= =======

At ss_125C_1v71 the same sweep stopped in the oscillator noise of the
N = 32 target at +1/8, whose flicker part lay above the white part over the
whole noise grid (design failures, 14.13). The bench now prints the grid's
top as the corner in that case. The sweep then ran at ss_125C_1v71 and
ff_n40C_1v89 (make model-targets on the benches of commit 781636b) and met every row of the
model there: bandwidth 2.77 to 2.91 and 2.72 to 2.86 MHz, margin at least
59.6° and 58.9°, and at ss a jitter of 0.643 ps over the four N = 32
targets, against 0.632 ps over the two of CI. The flicker corner of the
N = 32 target at +1/8 lies beyond the 398 MHz grid.

8. Blocks
=========

The table below gives each block's main figures, tt / ss / ff / ss cold /
ff hot, from the CI run of commit db054d1 unless the line says otherwise.
Power is at typical. The CI run prints no power for preset and
lock_sampler, so the preset's power is from a block-level ``signoff sim``
run at typical, schematic, as given in this sheet at commit 2c2fc02, and the
lock sampler's is not given.

.. list-table::
   :header-rows: 1
   :widths: 14 70 16

   * - Block
     - Figures
     - Power (mW)
   * - vco_core
     - extracted: bank 3.615 to 4.234 / 3.490 to 4.147 / 3.691 to 4.259 /
       3.788 to 4.431 / 3.556 to 4.090 GHz, overlap 82 / 75 / 90 / 26 / 85
       MHz, largest step 0.94 / 1.09 / 0.83 / 1.05 / 0.83%, gain at VDD/2
       167 / 169 / 169 / 70 / 161 MHz/V, tail 3.43 / 3.14 / 3.89 / 2.45 /
       4.56 mA on the bias cell's 20.3 / 21.2 / 20.9 / 12.7 / 36.2 uA (vco
       bench)
     - 6.18
   * - vco_buf (two)
     - differential swing 1.01 / 0.85 / 1.13 / 0.93 / 0.93 V at 4.84 GHz
       (vco bench)
     - 4.21
   * - prescaler
     - divides exactly to 5.3 / 4.84 / 5.3 / 4.84 / 5.3 GHz of the listed
       points, mc margin 151 / 73 / 209 / 127 / 151 ps (divider bench on
       the extracted core, coil and buffer)
     - 8.67
   * - counters
     - residue and ratio cases 0 errors at every corner, fb high 4.14 /
       4.23 / 4.12 / 3.94 / 4.31 ns at the divider bench's 4.0 GHz point
       and 3.23 to 3.26 ns at 4.84 GHz (divider and counters benches)
     - 3.65
   * - cml2cmos, div4
     - divide exactly to 6.0 / 4.84 / 6.0 / 4.84 / 6.0 GHz, shortest
       clk_out pulse over the enable sweep 490 / 494 / 478 / 491 / 487 ps
       (div4 bench)
     - 2.78
   * - pfd, cp
     - static phase error 27.8 / 26.5 / 28.5 / 31.3 / 40.4 ps over code
       32 and the lowest trim code (25 / 29 / 24 / 19 / 31), spur −64.5 /
       −63.7 / −65.7 / −62.6 / −62.9 dBc, on-time 184 / 238 / 145 / 217 /
       202 ps, UP/DN mismatch 0.56 / 0.89 / 0.35 / 0.69 / 1.90%, slope
       error 10.02 / 6.58 / 14.37 / 7.99 / 6.56%, Icp at code 32 381 /
       304 / 478 / 295 / 388 uA (pump bench)
     - 1.70
   * - lpf
     - R2 10.58 / 12.63 / 8.88 / 11.59 / 9.67 kohm, C2 22.41 / 25.07 /
       19.87 / 25.07 / 19.87 pF, Icp a code times R2 over VDD 5.0 / 4.8 /
       4.8 / 15.1 / 6.7% from the trim constant's ratio (filter bench)
     - (none)
   * - preset
     - ladder 60 x 1.5 kohm, buffer off while the loop runs
     - 0.07
   * - bias
     - 20.2 / 21.1 / 20.8 / 12.7 / 36.0 uA on ib_cp, and 24.0 uA at tt on
       the CML outputs from a replica holding VDD/2 across 37.5 kohm
       (powerup bench)
     - 0.44
   * - vctrl_mon
     - trip points within 0.5 mV of each tap, 2.5 mV at ss cold, kickback
       0.38 / 0.27 / 0.56 / 0.25 / 0.49 fC (vctrl_mon bench)
     - 0.06
   * - lock_sampler
     - no false or missed hit in 30 pulses at every corner (lock_sampler
       bench)
     - not printed

The oscillator core's power is taken in band 7 at VDD/2, and the window
monitor's is its largest supply current in the run (34.6 uA) at 1.80 V.
The pump's figures are the worse of vctrl = VDD/4 and 3VDD/4, and its
charge slope is taken at VDD/4, VDD/2 and 3VDD/4. Its power is the average
on the pfd and cp supply pins in the lock run at VDD/4. The lowest code
comes from the trim rule on the oscillator gain that the bench measures,
over both divide ratios. Over 20 mismatch samples at typical the static
phase error reached 41.9 ps at code 32 and the lowest code (code 25 in every
sample). Over VDD/4 to 3VDD/4 at ss_n40C_1v71 the reference amplifier's
servo follows vctrl within 1.6 mV and its buffer within 14.1 mV, both worst
at VDD/4.

The divider bench drives the prescaler from the extracted core, the chip's
coil cell and the buffer, all fed from the bias cell. The top band reaches
only 4.09 to 4.43 GHz on the chip's coil, so each point above the first runs
on a copy of the coil whose inductance is scaled from the tank frequency of
the first run, with its Q kept, and the tank lands up to 1% above the point
(4.85 to 4.89 GHz for the 4.84 GHz row). The first point runs on the chip's
coil itself, at 4.01 to 4.35 GHz.

9. Layout
=========

The oscillator core (pairs, tail and its bias feed, bank with its switches,
varactors, the lvt and native tracking pairs and Cfix) is drawn in Magic by
layout/vco_core.tcl from the kit's device generators, mirrored about the tank
axis. The coil stays a pi model outside the cell. The floorplan, the
schematic changes that the drawing needed and the extraction are described in
the layout sheet (Denim-Tank oscillator core). The plot below is
plots/layout.png, drawn from the GDS of commit e1acf3c by
tools/plot_layout.py.

.. image:: ../plots/layout.png
   :width: 40%

The table below gives the drawn core's checks from ``signoff run
signoff/vco_core.toml`` on commit e1acf3c (SIGNOFF PASS). The core bench
feeds the core from the bias cell, which the configuration includes beside
the drawn core.

=============================== ==============================================
Check                           Result
=============================== ==============================================
Area                            13291.9 µm² (73.57 by 180.67 µm)
Wiring capacitance              1269.0 fF, capacitance only
DRC, kit KLayout deck           no violation (antenna and density rules not
                                run)
DRC, Magic full rules           no violation
LVS                             55 devices and 11 ports match
core_band_overlap               81.7 / 75.2 / 90.4 MHz at tt_025C_1v80 /
                                ss_125C_1v71 / ff_n40C_1v89, extracted (core
                                bench)
Layout fault (Cfix via)         caught by LVS
=============================== ==============================================

Extraction adds about 343 fF of wiring to each tank node, of which about
65 fF comes from the native tracking rows. It lowers the bank by 5 to 6% at
its low edge and 9% at its high edge, and Kvco and Kt at VDD/2 by 18% and
16% at the typical corner. Cfix was therefore cut to 34 fF and the coil to
1.09 nH, so the extracted bank meets bank_low and bank_high with the tracking
pairs in. The table below gives the shift on the core of commit e1acf3c. The
bank and overlap rows are from the core bench (``signoff sim
signoff/vco_core.toml core``, with ``--schematic`` for the schematic rows,
and the sign-off run above for the extracted rows). The gain rows are from
the vco bench (``signoff sim signoff/denim_tank.toml vco``, with and without
``--schematic``), which was run at the typical corner only. Kvco across the
lock targets was not rerun for this core.

=================================== ============== ============== ==============
Figure                              tt_025C_1v80   ss_125C_1v71   ff_n40C_1v89
=================================== ============== ============== ==============
Bank, schematic (GHz)               3.827 to 4.662 3.683 to 4.560 3.918 to 4.689
Bank, extracted (GHz)               3.615 to 4.234 3.490 to 4.147 3.691 to 4.259
Overlap, schematic (MHz)            93.0           84.4           103.5
Overlap, extracted (MHz)            81.7           75.2           90.4
Kvco at VDD/2, schematic (MHz/V)    200.7          not run        not run
Kvco at VDD/2, extracted (MHz/V)    164.8          not run        not run
Kt at VDD/2, schematic (MHz/V)      952.4          not run        not run
Kt at VDD/2, extracted (MHz/V)      802.7          not run        not run
=================================== ============== ============== ==============

The vco bench on the extracted core at the typical corner repeats the figures
of Denim-Tank design failures, section 14.2, which also gives the bank at the
range corners.

The loop is designed from the extracted oscillator's measured gain. The trim
reads the gain of the core it runs on, and the model and the loop bench
take their parameters from the extracted core, so bandwidth, phase margin
and lock_corners in this sheet are all figures of the extracted core. The
schematic alone misses bank_low at the fast corner (3.918 GHz), so it is no
longer simulated in any bench.

10. Noise
=========

The jitter at 4.000 GHz, integrated over 10 kHz to 62.5 MHz, is 0.632 ps rms
at ss_125C_1v71 and 0.530 ps rms at ss_n40C_1v71 against the
specification's 1.5 ps, and within the 1.1 ps stretch row (model bench, CI
run of commit db054d1, extracted core). It is an estimate, because ngspice
has no periodic noise analysis and its devices are silent in transient. The
sources are measured by ``.noise`` at their in-lock bias points and, for the
oscillator, by the impulse sensitivity function from 44 charge kicks in one
transient of the extracted core with ``.noise`` at 16 points of the cycle
(Hajimiri and Lee, "A General Theory of Phase Noise in Electrical
Oscillators"). The loop model sheet, section 2, gives each source's method.
The reference is taken as a 125 MHz crystal oscillator with a −150 dBc/Hz
floor.

In CI the model bench runs four targets, and the jitter is computed at the
two N = 32 targets, at −1/8 and +3/8 of a band step. make model-targets runs
all eight. The table below gives each source's part of the jitter, the worse
of the two N = 32 targets, with its share of the total's power and the
plan's budget. Because each part is the worse of the two targets and the
total is that of the worse target, the shares need not add to 100%. Every
bias comes from the bias cell at the corner.

=============================== ============= ============= =============
Source                          ss_125C_1v71  ss_n40C_1v71  Budget (ps)
                                (ps, share)   (ps, share)
=============================== ============= ============= =============
Reference buffer and PFD        0.446, 50%    0.468, 78%    0.25
Oscillator                      0.309, 24%    0.066, 2%     0.4
Pump                            0.189, 9%     0.162, 9%     0.2
Divider                         0.195, 10%    0.147, 8%     0.25
Reference crystal floor         0.140, 5%     0.135, 7%     0.2
Filter resistor R2              0.101, 3%     0.073, 2%     0.1
Tracker                         0.042, 0.4%   0.040, 0.6%   none
Total (worse target)            0.632         0.530         about 0.6
=============================== ============= ============= =============

Both totals come from the target at +3/8 of a band step, on band 14 at
0.716 V at ss_125C_1v71 and on band 6 at 0.649 V at ss_n40C_1v71. The
divider's stage at the fb flop holds the flop's keeper at its state while
the edge passes, because at ss_n40C_1v71 the keeper makes the flop's DC
transfer hysteretic, and its figure errs high (design failures, 13.9).

The oscillator's figures at that target are given in the table below.

=================================== ============= =============
Figure                              ss_125C_1v71  ss_n40C_1v71
=================================== ============= =============
Part of the jitter (ps)             0.309         0.066
Flicker corner (MHz)                155           0.61
oscillator_gamma_cm_dc              −0.692        0.112
Settled common-mode ISF             −0.672        0.029
Effective ISF, rms                  0.864         0.928
q_max (fC)                          1852          1773
L at 1 MHz (dBc/Hz)                 −99.3         −118.2
L at 10 MHz (dBc/Hz)                −136.7        −139.6
Injection settling (%)              0.6           50.8
=================================== ============= =============

The close-in oscillator noise is set by the tail. The noise of the core's
bias diode and its feed resistor reaches the 168-finger tail through the
filtered tail gate, and the common-mode mean of the ISF carries it up to the
carrier. At ss_125C_1v71 that mean is −0.69, so the upconverted part stays
above the white part up to 155 MHz. At ss_n40C_1v71 it is 0.11, and the
corner falls to 0.61 MHz. The cold figures are the less certain ones,
because the settled common-mode sensitivity still moved by 51% between the
last two windows of the injection run and the ISF fit leaves a 17% residual.

The oscillator's part at ss_125C_1v71 compares with the earlier cores as
follows. On the core before the tracking pairs of commit 6e18741 the model
bench at ss_125C_1v71 gave 0.104 ps with a 78.6 MHz flicker corner, and at
the start of the temperature work it gave 0.43 ps (CI run of commit
e6b7d73). The 0.309 ps of the core with tracking pairs lies between them,
and the total is set by the reference buffer and PFD at both corners.

The plot below is plots/phase_noise.png (tools/plot_noise.py), from the
phase noise table of the same run at ss_125C_1v71, each source through its
transfer at the worse N = 32 target (band 14, lock 0.716 V) with the total.

.. image:: ../plots/phase_noise.png
   :width: 70%

The reference buffer and PFD exceed their budget at both corners, and R2
reaches it at ss_125C_1v71. The PFD's slow noise is taken at a crossing
held by DC, which likely overstates it, and it sets the total below 1 MHz.
The loop suppresses the oscillator noise below its 3 MHz crossover, so the
row holds with 0.87 ps of margin at ss_125C_1v71.

11. Logic
=========

The calibration and lock logic is synthesisable SystemVerilog clocked by
ref_clk (the logic sheet). Its bench closes the loops around the model on
Verilator, with a case where calibration cannot succeed, and an Icarus
reset test fails on any unknown output. In the CI run of commit 5a5af4b
the bench gave 0 failures in 40 cases and 0 unknowns (RTL).

11.1 Flow
---------

The logic goes through the kit's stock OpenROAD flow on sky130hd by
flow/run.sh, with the slow (ss_100C_1v60) and fast (ff_n40C_1v95) Liberty
corners, a 5% derate and ref_clk at 8 ns. fb is a second clock, asynchronous
to ref_clk, at its fastest during calibration (6.883 ns, high 3.837 ns), so
the pulse-width check sees the real fb. The logic sheet, section 7, gives the
settings and the SDC. The table below gives the routed figures.

============================== ============ ============
Figure                         Slow         Fast
============================== ============ ============
Worst setup slack (ns)         0.153        1.103
Worst hold slack (ns)          0.462        0.100
fb pulse-width slack (ns)      2.451        2.865
Detailed-route violations      0
Cells, taps included           6308
============================== ============ ============

The figures are from the flow bench of the CI run of commit 5a5af4b
(routed), with the band search at preset code 5. In the flow bench of
commit 7c94e0c the slow corner's worst path sat on the fabric side, where
reg_addr selects reg_rdata within the 3.2 ns that the register port's two
2.4 ns budgets leave, and every internal path had at least 0.8 ns of slack,
after the window count, the gain trim and the lock inputs were pipelined
(the logic sheet, section 5). The paths of the run above were not read
again. Before the pipeline the slow corner missed setup by 7.662 ns (flow
bench, commit eae79b1, routed).

11.2 Bring-up code
------------------

The register map is a C header (sw/denim_tank.h), and the bring-up code
(sw/bringup.c) is built with g++ by ``make bringup`` and driven through
ctypes against the model's register interface, with the sequence given its
duration by the test plant (the register map, section 4). The cases and
their outcome are given in the table below (pytest, tests/test_bringup.py,
commit 5fb98a9, model).

============================================================ ====== ======
Case                                                         Runs   Passed
============================================================ ====== ======
Header values, coverage, C linkage and structures            4      4
Power-up and lock at N = 31 and 32, five tuning tables       10     10
Power-up after the start-up wait and as it ends              10     10
Relock from 31 to 32, five tuning tables                     5      5
Target no band reaches (divider override, scaled tables)     15     15
Lock that never comes, the code's own time-out               2      2
The chip's lock time-out reported as a failure               6      6
Poll limit from the time-out field, longest calibration      9      9
Register read-back of every RW and R field                   11     11
Loss after lock, relock bit kept, bad arguments              3      3
Total                                                        75     75
============================================================ ====== ======

No case failed, so none stands as a listed miss.

12. Temperature tracking
========================

A switch chip calibrates its clock at power-up and then heats by tens of
degrees. Without tracking, the lock voltage at a fixed band moves by more
than the window allows between the temperature and supply ends. After lock a
slow second path therefore holds vctrl at the held preset tap (the tap of
the PRESET code, never VDD/2) through a tracking varactor pair in the core,
so Kvco and the bandwidth stay where the gain measurement put them.

12.1 Choice of form
-------------------

The tracker is analog: a degenerated transconductor compares vctrl with the
selected ladder tap vref and charges a 20 pF MIM capacitor, whose voltage
vtrack drives the tracking pair. The table below gives the numbers that
decided it, from tools/tracking_choice.py on the model bench's typical run
with all eight targets (make model-targets at commit eb18605) and the tt
tuning tables over temperature (model, tables of the extracted core of
commit 6e18741).

=============================================== ==============================
Figure                                          Value
=============================================== ==============================
Drift to cover at a fixed band and tap          up to 317 MHz
Range of vtrack, VDD/10 to 9VDD/10              at least 689 MHz
Least range margin over the drift cases         45.7%, against 30%
Tracking crossover over fc                      0.91%, against at most 2%
Digital form, one LSB step, 6 / 7 / 8 bits      122 / 60.8 / 30.4 ps
Digital form, LSB toggled every frame, rms      36.2 / 18.1 / 9.1 ps
Analog form, pull from one preset step          6.0 ps
Analog form, tracker noise                      42 fs
=============================================== ==============================

A digital form would need an LSB near 0.8 MHz, about 10 bits over this
drift, to keep any step within the 10 ps that a tracking action may move the
PFD phase error. The analog form stays within it at its crossover.

12.2 Tracker
------------

The tracker takes 5 uA from the bias cell. Below a tap threshold halfway
between preset codes 5 and 6 a pfet pair takes the inputs, and above it an
nfet pair, because neither alone has headroom over VDD/4 to 3VDD/4 at 1.71 V
cold. track_rst holds vtrack at the ladder's mid tap (VDD/2) and turns the
transconductor off; track_en low holds vtrack. Two static comparators on a
resistor string raise track_lo below VDD/10 and track_hi above 9VDD/10. The
table below gives the tracker bench's figures (schematic, tracker cell of
commit 129b3bb); every tracker row is met at the five corners.

=============================== ============ ============ ============ ============
Figure                          tt           ss_125C_1v71 ff_n40C_1v89 ff_125C_1v71
=============================== ============ ============ ============ ============
gm (uS)                         0.760        0.632        0.909        0.931
Ct (pF)                         20.1         22.5         17.8         17.8
Offset at VDD/2 (mV)            0.78         0.19         1.30         0.20
Range reached (% of VDD)        0.6 to 99.3  1.1 to 98.7  0.3 to 99.5  1.6 to 98.2
track_lo, track_hi (% of VDD)   10.0, 90.0   9.9, 89.9    9.9, 89.9    10.0, 89.5
Hold droop over 1 ms (mV)       0.46         3.13         0.56         3.42
=============================== ============ ============ ============ ============

12.3 Drift and rows
-------------------

The drift bench calibrates as the logic does at each of 1.71 and 1.89 V and
−40 and 125 °C, with the bias cell's current, and runs each calibration at
the three other combinations with vctrl at the held tap. The largest
frequency change at a fixed band, tap and vtrack is 316 / 369 / 271 MHz at
tt / ss / ff, and without the tracker the lock voltage would move by more
than 760 / 1133 / 852 mV (bounds, since the lock leaves the sweep). With the
lvt and native tracking pairs, vctrl stays at its tap in all 12 cases at each
process, and no case reaches a range end of the tracker. The worst case is
calibrated at 1.71 V, −40 °C and run at 1.89 V, 125 °C, where vtrack moves
by 340 / 546 / 311 mV (drift bench, CI run of commit 781636b, extracted
core). At ss that leaves 27.8% of the tracker's half range, short of the 30%
row. The table below gives the tracking rows, and the rows not met stand in
the pending list with their attempts (design failures, 14.2, 14.3 and 14.9).

========================== ============= ============================================== ================
Row                        Limit         tt / ss / ff / ss cold / ff hot                Status
========================== ============= ============================================== ================
drift_reserve              ≥ 0 mV        285 / 228 / 228 mV (sign-off corners)          met
track_margin               ≥ 30%         43.6 / 27.8 / 52.1% (sign-off corners)         not met, pending
tracking_crossover         ≤ 2%          0.91 / 0.65 / 1.23 / 1.67 / 1.28%              met
bandwidth_after_swing      2.4–3.6 MHz   0.60 / 0 / 1.49 / 0 / 0.79 MHz                 not met, pending
phase_margin_after_swing   ≥ 55°         −20.1 / −180 / 49.8 / −180 / −2.6°             not met, pending
tracking_disturbance       ≤ 10 ps       5.37 / 7.14 / 9.15 ps (sign-off corners)       met
ramp_losses, gated cycles  0             0, 0 (tt)                                      met
ramp_margin                ≥ 30%         51.1% (tt)                                     met
========================== ============= ============================================== ================

The rows come from the CI run of commit 781636b on a clean clone; the
crossover and swing rows from the model bench (model, extracted core), the
disturbance from the tracking bench (split form with the tracker cell on
transistors), and the ramp rows from the model's per-cycle ramp from −40 to
125 °C and back in 2 ms at both supplies, calibrated at each end, on the tt
tables of the core with the tracking pairs. Each ramp leg lasts about 190
tracker time constants, so the tracker follows the drift, and a real die
heats far more slowly. In that ramp no loss is latched, clk_out is never
gated, no warning is raised and the tracker's range ends are never reached;
the smallest range margin is 51.1%, vctrl stays within 30 mV of its tap and
the PFD error within 3.5 ps. After a swing, a lock held at code 15 sits
cold on the flat top of the main varactor (Kvco 5.7 to 5.9 MHz/V at tt), and
where the chord there is zero or falls (ss, and ss cold at the corner's own
temperature) the case counts as no crossover and −180°. The larger Kt of the
tracking pairs (803 against 454 MHz/V at tt) raised the disturbance from
2.81 / 7.33 / 1.19 ps to the figures above. The jitter with the tracker's
noise is 0.632 ps at ss_125C_1v71 (the tracker's share 0.042 ps) and
0.530 ps at ss_n40C_1v71 (model bench, extracted core).

12.4 Lock policy
----------------

The table below gives the logic's response to each lock event. The counts
are the register document's.

=============================================== ================================================
Event                                           Action
=============================================== ================================================
in_window low for fewer than 4 samples          none
in_window low for 4 samples in a row            warning bit set (sticky); lock, div_en and the
                                                tracker unchanged
More than 16 hits in a 64-cycle window, locked  loss latched, div_en low, tracker held
fb count more than 1 from 256 over a frame      loss latched, div_en low, tracker held
8 fb edges with no reference toggle             div_en low at once; reference-stopped bit and
                                                loss once the reference returns
vtrack below VDD/10 or above 9VDD/10, locked    range-end bit set (sticky)
Reset to the first lock                         div_en low, so clk_out is held low; track_rst
                                                high through every calibration
First lock                                      div_en high, track_rst low, track_en high
=============================================== ================================================

The divide-by-4's enable synchroniser and toggle are cleared by the chip's
power-on reset (rst_n), so no clk_out pulse leaves before the first lock: 0
pulses at tt, ss_125C_1v71 and ss_n40C_1v71 from a start with every stored
node at 1 (div4 bench, commit b429b69, schematic).

13. Range corners and crossings
===============================

The sign-off corners pair cold with 1.89 V and hot with 1.71 V. The range
corners ss_n40C_1v71 (R and C high) and ff_125C_1v71 (R and C low) take the
other pairing and are signed off as a configuration of their own
(denim_range) with every row of the specification and the project's block
rows, so the five corners bound the specification's ranges. Their figures
are in sections 6 to 8. What the range corners changed in the design is
given in the design failures, section 13, and summarised below.

- The CML tails of the prescaler, both buffers and the CML divide-by-2 come
  from a replica that holds VDD/2 across 37.5 kohm of the latch loads'
  width, in place of the beta multiplier's current, which runs from 12.7 to
  36 uA over the range.
- Every bench feeds its blocks from the bias cell at its corner, and the
  divider bench drives the prescaler from the core, coil and buffer.
- The pump's UP switches are lvt at 0.35 um with their gate level from a
  replica of the UP source, so Icp at code 32 holds within 0.4% across the
  window at ss_n40C_1v71 (295 uA) against a fall from 181 to 112 uA before.
- The counters' load signal comes from a flop of its own, so mc rises on
  time at ss_n40C_1v71.
- The band search runs at preset code 5, because cold on the slow corner the
  varactor flattens above VDD/2 and a lock there left the loop at 1.27 MHz.

``make crossings`` runs the block and loop benches once, outside CI, at the
two crossings that no corner holds: ss at 125 °C and 1.71 V with R and C
low, and ff at −40 °C and 1.89 V with R and C high. The loop locks at both, with 11.7 and 5.6 ps
of lock error and model agreement of 3.8 and 18.9%, and the bank, divider,
counters, divide-by-4 and support blocks meet every row. The pump misses
pump_on_time (257.2 ps) and pump_slope (36.5%) at ss_125C_1v71_rclow, where
the low resistors raise Icp at code 32 to 403 uA. These two misses stand in
the pending list, and the range crossings sheet gives every figure (make
crossings on the cells and benches of commit 5a5af4b, extracted core).

14. CI time
===========

CI runs the three configurations side by side, and its budget is 30 minutes
of wall time on 8 cores and 200 CPU minutes as CI measures them, with each
bench's time-out at least twice its longest wall time. The table below gives
the CI run of commit 781636b on a clean clone, on 8 cores, as
tools/bench_times.py prints it, with the two loop configurations added up.
Beside the other configuration a bench's wall time is up to twice its CPU
time, and the time-outs are set from those wall times. Fault runs are named
after their patch.

====================== ===== =========== ======= =========================
Bench                  Runs  Longest (s) CPU (s) Time-out (min)
====================== ===== =========== ======= =========================
loop                   5     1028        2703    45
model                  5     1149        2750    50
tracking               3     504         1455    25
pump                   25    296         1115    15
flow                   1     689         722     50
vco                    5     240         539     20
replica_sink_width     3     175         490     15 (pump bench)
drift                  3     244         473     15
powerup                5     258         419     10
divider                5     161         363     30
counters               5     173         373     30
div4                   5     89          218     30
vctrl_mon              5     68          174     5
core (vco_core)        3     84          98      5
tracker                5     21          52      5
lock_sampler           5     19          47      5
logic                  1     60          40      5
hit_limit_compare      1     29          39      5 (logic bench)
tracker_pair_swap      3     11          29      5 (tracker bench)
filter                 5     6           15      5
filter_resistor_width  3     4           9       5 (filter bench)
====================== ===== =========== ======= =========================

The whole run took 2139 s of wall time and 203.7 CPU minutes, pytest, the
layout, the flow and the checks included (CI's own total), over the budget
of 30 minutes and 200 CPU minutes, so the budget stands in the pending
list. The tracker's disturbance run and the model's tracker, swing and ramp
runs raised the total from 179.1 CPU minutes at commit 5a5af4b to 253.5
before the cuts below, in a run on a machine loaded by other work.

- The vco bench runs each band at VDD/4, VDD/2 and 3VDD/4, the only points
  its rows read, in place of seven; the full curves are the tuning tables.
- The model bench runs four targets, one at each share of a band step, in
  place of eight; make model-targets runs all eight (section 7.5).
- The in-lock transistor run steps at most 8 ps in place of 5 ps, which cut
  its CPU by 44% at tt and moved its figures by under 0.2%, the sign
  margin aside.

On the machine of this kind that once took twice the CPU the run would take
about 410 CPU minutes.

15. Not run
===========

Only the oscillator core is drawn. Every other block is simulated as its
schematic with estimated wire loads, and the wires between the core and the
buffers keep their estimates. The drawn core's DRC ran without the kit
deck's antenna and density rules. The logic does not yet run in the loop bench
through d_cosim. The flow's routed block is not checked by DRC or LVS, and
its timing is the flow's own static timing on its slow and fast Liberty
corners. The jitter is an estimate from .noise and the impulse sensitivity
function, and no figure here is random jitter measured in a transient. The
whole loop on transistors ran once at typical only, on the schematic core
(7.4). The drift bench and the pump's mismatch samples run at the sign-off
corners only, and ``make crossings`` runs neither them nor the model bench at
its two crossings, which ran on the core before the tracking pairs. The
model bench's oscillator points depend on the order in which they are
measured (design failures, 7.4). CI runs the model bench at four of its
eight targets, and all eight ran once at each sign-off corner by make
model-targets (7.5). The tuning table over temperature at ss, 1.71 V and
−40 °C is not written, since its sweep stopped on a low tank swing at one
point (design failures, 14.10).
