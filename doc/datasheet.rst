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
reference calibrates the band, the lock voltage and the pump code. Every
transistor figure in this sheet is schematic, and every model figure comes
from the phase-domain model fed schematic parameters. Each figure names its
run, most of them the CI sign-off run of commit de56218.

2. Operating conditions
=======================

The design is signed off at the three corners below.

=============== ======= ============ ============= ==========================
Corner          Process Supply (V)   Temperature   Resistors and capacitors
=============== ======= ============ ============= ==========================
tt_025C_1v80    tt      1.80         25 °C         nominal
ss_125C_1v71    ss      1.71         125 °C        high
ff_n40C_1v89    ff      1.89         −40 °C        low
=============== ======= ============ ============= ==========================

3. Loop
=======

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

3.1 Figures
-----------

The table below gives the loop bench's figures from the CI sign-off run of
commit de56218, schematic. The runs include the divider with mc retimed in
the prescaler, the divide-by-4 that holds its last divide-by-2, and the pump
with saturated UP switches and halved DN switches.

======================================== ============ ============ ============
Figure                                   tt_025C_1v80 ss_125C_1v71 ff_n40C_1v89
======================================== ============ ============ ============
Band                                     9            13           5
Oscillator gain, preset ±2 codes (MHz/V) 189.4        226.9        197.5
Pump code                                25           21           24
Lock voltage target (V)                  0.974        0.845        1.011
vctrl port capacitance (fF)              377          607          328
Initial phase error (ps)                 498.4        501.2        500.0
Lock error, last 20 cycles (ps)          7.31         8.27         0.64
Static phase error, settling run (ps)    6.23         8.18         −0.63
Start frequency error, model (MHz)       +1.92        −8.36        +6.03
Model agreement (% of the step)          17.5         14.1         14.7
Wrong fb periods (count)                 0            0            0
Wrong-sign cycles (count)                0            0            0
Least distance from static error (ps)    56.8         77.7         53.5
clk_out errors (count)                   0            0            0
Power in lock (mW)                       22.0         20.8         24.0
CPU time (s)                             539          517          579
======================================== ============ ============ ============

The lock error is mostly the static phase error of the settling run. The
model still pulls in faster than the settling run at every corner (Denim-Tank
design failures, section 5.9).

3.2 In-lock run
---------------

The in-lock run starts with vctrl at the lock voltage, the PFD off and a
0.1 V kick on the tank. The counters and div_en are released at 4 ns, and
div_en stays high to the end. The run is paused after the first whole fb
pulse, the reference and the PFD enable are rewritten for the time after the
pause, and the run resumes. The compared reference edges sit on the fb edges
predicted from that pulse and the tank frequency, with fb lagging by 150 ps
beyond the settling run's static phase error for five cycles and leading by
150 ps for five. The reference period therefore equals the fb period at the
pause, 7.987 ns at typical, where the oscillator at the interpolated lock
voltage runs at 4.007 GHz. The PFD is enabled in the middle of a time of at
least 1 ns in which both of its inputs are low, and the settling run is
released the same way. The run passes when the checks below hold.

- Every fb period holds 32 oscillator cycles.
- In every compared cycle the vctrl step across the pump pulse has the sign
  of the phase error less the static phase error. The step is a 1 ns mean
  after the pulse less the relaxation trend of the 3 ns before it.
- Every clk_out period after div_en rises holds four oscillator cycles, no
  high or low half is shorter than 450 ps, and no period is missing.

3.3 vctrl in lock
-----------------

In lock, vctrl dips by about 18 mV once every reference cycle. The lock
transient plot, drawn from the typical settling run of the CI sign-off run of
commit de56218, shows one such cycle in its lowest panel, with the gates of
the pump's two output switches. vctrl first rises by 3.0 mV as dn_on rises,
about 300 ps after the reference edge at the pin. It falls to −18.5 mV as
up_on falls to the 0.6 V rail and the UP switch turns on, stays near that
while both currents flow, and returns as dn_on falls and up_on rises again
about 600 ps after the edge. The steps follow the two switch gates in both
directions, so they are the switching charge that the gate swings couple onto
vctrl, about 20 fC for the dip. The node holds the MIM part of C3 (0.58 pF),
the varactor port (377 fF at the typical lock voltage), the pump output, the
preset buffer, the window monitor and the route, about 1.1 pF in all. The
charge returns when the switches turn off, so the dip carries no net charge.
The DN switches were halved to cut the offset at low pump codes (design
failures, 3.14), which halved the first rise (6.5 mV before).

The spur figure takes the 125 MHz part of vctrl. The pump bench's measurement
(one DFT bin over whole cycles after a linear trend is removed) gives 870 µV
over the last 20 cycles of the same run, or −63.6 dBc with the 189 MHz/V of
the lock point. The cycle's own deviation from its median has an area of
−3.7 mV·ns, whose 125 MHz part is 2 × 3.7 mV·ns / 8 ns = 0.93 mV, so the DFT
sees mostly the dip. The pump bench of the same CI run gives −69.0 dBc and a
static phase error of 13.6 ps at typical, against 6.2 ps for the settling run
here. It holds the tank at its common mode and takes its spur on code 32 with
the gain of band 8, so the two spur figures do not come from the same node and
gain. Both lie within the specification's limit.

In the transistor run, vctrl also carries a ripple of about 33 mV at 8 GHz,
twice the oscillator frequency, which the behavioural oscillator of the
settling run does not have.

3.4 Whole loop on transistors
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

4. Blocks
=========

The table below gives each block's main figures. Power is at typical. The
powers of preset and vctrl_mon are from block-level ``signoff sim`` runs at
typical, schematic, because the CI run prints no power for them.

============== ================================================== ===========
Block          Figures (tt / ss / ff)                             Power (mW)
============== ================================================== ===========
vco_core       bank 3.517 to 4.406 / 3.342 to 4.211 / 3.688 to    4.44
               4.592 GHz, overlap 112 / 93 / 139 MHz, largest
               step 1.40 / 1.45 / 1.34%, gain 232 / 219 / 259
               MHz/V at VDD/2 (vco bench, signoff sim at each
               corner, commit 744df09)
vco_buf (two)  differential swing 0.97 V at 4.84 GHz (tt, same    3.53
               run)
prescaler      divides exactly from 3.0 to 5.6 / 4.84 / 6.0 GHz   6.66
               and misses from 5.8 / 5.0 / none to 6.0 GHz, mc
               set-up 147 / 94 / 184 ps (make divider-sweep,
               commit a4693f6)
counters       residue and ratio cases 0 errors at every corner,  2.80
               fb high 4.32 ns at 4.0 GHz (divider and counters
               benches, commit a4693f6)
cml2cmos, div4 divide exactly to 6.0 / 5.4 / 6.0 GHz, shortest    2.69
               clk_out pulse over the enable sweep 490.4 /
               494.1 / 479.0 ps (div4 bench at commit d1accbb)
pfd, cp        static phase error 13.6 / 7.9 / 13.9 ps over code  1.56
               32 and the lowest trim code, spur −69.0 / −66.7 /
               −69.2 dBc, on-time 178 / 224 / 143 ps, UP/DN
               mismatch 0.58 / 0.87 / 0.33%, charge slope 0.94 to
               1.06 of Icp (pump bench at commit a24fc9c)
preset         ladder 60 x 1.5 kohm, buffer off while the loop    0.07
               runs
bias           20.3 / 21.1 / 20.8 uA an output, settled within    0.33
               every VDD ramp
vctrl_mon      trip points within 0.5 mV of each tap, kickback     0.06
               0.38 / 0.27 / 0.56 fC
lock_sampler   no false or missed hit in 30 pulses at every       (small)
               corner
============== ================================================== ===========

The pump's figures are the worse of vctrl = VDD/4 and 3VDD/4, and its
charge slope is taken at VDD/4, VDD/2 and 3VDD/4. Its power is the average
on the pfd and cp supply pins in the lock run at VDD/4. Over 20 mismatch
samples at typical the static phase error reached 31.0 ps (pump bench at
commit 83680e3). The bias, lock sampler and window monitor figures at the
crossings are in the support blocks' sheet (doc/support.rst).

5. CI time
==========

CI must stay within 150 CPU minutes as its own machine measures them, and
each bench's time-out must be at least twice its longest wall time. On
another machine of this kind every bench took about twice the CPU time
measured here, so the time-outs are set to at least four times the longest
wall time below. The table below gives the CI sign-off run of commit de56218
on a clean clone, on 8 cores, as tools/bench_times.py prints it. Fault runs
are named after their patch.

====================== ===== =========== ======= =========================
Bench                  Runs  Longest (s) CPU (s) Time-out (min)
====================== ===== =========== ======= =========================
loop                   3     587         1641    45
model                  3     244         607     20
filter_resistor_width  3     200         532     20 (model bench)
pump                   23    140         586     12
replica_sink_width     3     142         393     12 (pump bench)
vco                    3     201         496     15
drift                  3     110         273     10
counters               3     97          247     30
divider                3     96          242     30
powerup                3     57          147     5
div4                   3     38          104     30
vctrl_mon              3     37          106     5
logic                  1     35          40      5
hit_limit_compare      1     26          37      5 (logic bench)
lock_sampler           3     11          31      5
core                   3     21          61      5
====================== ===== =========== ======= =========================

The whole run took 1254 s of wall time and 93.4 CPU minutes, pytest and the
sign-off command included (CI's own total). That is within the 150-minute
budget here. On the machine that took twice the CPU it would be about 187
CPU minutes, over the budget, so the budget stands in the pending list. The
loop bench is 29% of the total, and the model and pump benches with their
faults another 37%.

6. Not run
==========

No layout is drawn, so no figure is extracted. The flow of the logic and the
bring-up code are not built, and the logic does not yet run in the loop
bench through d_cosim. No noise or impulse-sensitivity analysis was run, so
jitter is not estimated, and no figure here is random jitter. The whole loop
on transistors ran once at typical only (3.4). The oscillator, pump, divider,
counters and loop benches have not run at the crossings of the
specification's ranges. The model bench's oscillator points depend on the
order in which they are measured (design failures, 7.4).
