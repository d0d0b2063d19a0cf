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
holds the bandwidth as the oscillator gain moves. Every figure in this sheet
is schematic, from the CI sign-off run of commit 60f1244 unless a section
names another run.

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

The loop bench finds the band and the lock voltage for 4.000 GHz at the
corner, sets the pump code by the trim rule (code 32 at 150 MHz/V), and
starts from the preset code with 500 ps of phase error. The table below gives
its figures. Lock error and the settled frequency come from the settling run
with a behavioural oscillator and divider; the count, sign and power come from
the in-lock runs on transistors.

============================ ============== ============== ==============
Figure                       tt_025C_1v80   ss_125C_1v71   ff_n40C_1v89
============================ ============== ============== ==============
Band                         9              13             5
Oscillator gain (MHz/V)      193.6          221.0          206.2
Pump code                    25             22             23
Lock voltage target (V)      0.975          0.845          1.011
Initial phase error (ps)     499.5          499.5          498.9
Lock error, last 20 (ps)     0.78           (4.05)         6.26
Wrong fb periods (count)     0              24             0
Wrong-sign cycles (count)    0              0              0
Power in lock (mW)           21.7           20.4           23.6
CPU time (s)                 1230           1212           1275
============================ ============== ============== ==============

At ss_125C_1v71 the transistor counters divide by 31 in place of 32, so the
split form does not show lock there, and the loop bench withholds its lock
error. The figure in parentheses is the settling run's alone.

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
prescaler      divides exactly to 4.4 / below 4.0 / 5.4 GHz       5.90
counters       residue and ratio cases 0 errors (tt, ff)          2.91
cml2cmos, div4 divide exactly to 6.0 / 5.4 / 6.0 GHz, shortest    2.69
               clk_out pulse over the enable sweep 490.4 /
               494.1 / 479.0 ps (div4 bench at commit d1accbb)
pfd, cp        static phase error 19.3 / 16.0 / 9.9 ps, spur      1.56
               −76.8 / −72.5 / −73.4 dBc, on-time 177 / 224 /
               142 ps, UP/DN mismatch 0.57 / 0.85 / 0.33%, charge
               slope 0.96 to 1.04 of Icp (pump bench at commit
               83680e3)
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

5. Not run
==========

No layout is drawn, so no figure is extracted. The phase-domain model, the
logic, its flow and the bring-up code are not built, so bandwidth, phase
margin, lock time, jitter and model agreement are not measured. The whole
loop has not run on transistors through its settling, because that run would
take about an hour a corner. The oscillator, pump, divider and loop benches
have not run at the crossings. No noise or impulse-sensitivity analysis was
run, and no figure here is random jitter.
