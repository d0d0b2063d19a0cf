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
powers of pfd, cp, preset and vctrl_mon are from block-level
``signoff sim`` runs at typical, schematic, because the CI run prints no
power for them.

============== ================================================== ===========
Block          Figures (tt / ss / ff)                             Power (mW)
============== ================================================== ===========
vco_core       bank 3.513 to 4.379 / 3.339 to 4.185 / 3.682 to    5.09
               4.566 GHz, overlap 103 / 85 / 129 MHz, largest
               step 1.38 / 1.47 / 1.28%
vco_buf (two)  differential swing 1.0 V at 4.84 GHz (tt)          3.67
prescaler      divides exactly from 3.0 to 5.6 / 4.84 / 6.0 GHz   6.66
               and misses from 5.8 / 5.0 / none to 6.0 GHz, mc
               set-up 147 / 94 / 184 ps (make divider-sweep,
               commit a4693f6)
counters       residue and ratio cases 0 errors at every corner,  2.80
               fb high 4.32 ns at 4.0 GHz (divider and counters
               benches, commit a4693f6)
cml2cmos, div4 toggle to 4.4 / below 4.0 / 5.4 GHz, shortest      3.24
               clk_out half-period 403 / none / 417 ps
pfd, cp        static phase error 16.9 / 13.0 / 11.6 ps, spur     1.56
               −70.0 / −66.8 / −70.5 dBc, on-time 189 / 236 /
               140 ps, UP/DN mismatch 0.52 / 0.82 / 0.34%
preset         ladder 60 x 1.5 kohm, buffer off while the loop    0.07
               runs
bias           20.3 / 21.1 / 20.8 uA an output, settled within    0.33
               every VDD ramp
vctrl_mon      trip points within 0.5 mV of each tap, kickback     0.06
               0.38 / 0.27 / 0.56 fC
lock_sampler   no false or missed hit in 30 pulses at every       (small)
               corner
============== ================================================== ===========

The pump's figures are the worse of vctrl = VDD/4 and 3VDD/4. Over 20
mismatch samples at typical the static phase error reached 38.6 ps and the
spur −66.4 dBc. The bias, lock sampler and window monitor figures at the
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
