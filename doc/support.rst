.. ============================================================================
.. support.rst : bias, lock sampler and window monitor
.. ============================================================================

==================================
Denim-Tank support blocks
==================================

1. Bias
=======

The bias is a beta multiplier on a res_high_po resistor with K = 4. A single
low-threshold pfet diode sets the gate line of the 1:1 output mirrors ib_cp,
ib_preset and ib_vco, each of which sources a nominal 20 uA into the
diode-connected nfet of its client. The CML outputs ib_buf1, ib_buf2, ib_pre
and ib_c2c mirror a replica whose amplifier holds VDD/2 across five 7.5 kohm
res_high_po segments as wide as the latch loads, about 24 uA at typical and
19 to 30 uA over the corners, so the CML swing tracks the load resistors.
The mirrors are 8/2 um, long enough that an output moves by at most 2.6% as
its pin moves from 0.5 V to 1.0 V. The cell draws about 0.43 mW at typical
(powerup bench, CI run of commit 5a5af4b).

The start-up device senses the voltage between the pfet and nfet gate lines.
While the core is off, that is nearly VDD and a small nfet pulls the pfet
gate line down. Once the core runs, the two lines sit within 0.2 V of each
other, far below the sensing pfet's threshold, so the start-up carries leakage
only. This works at any ramp rate, which a capacitor-coupled start-up does
not. Without the start-up, the core stays off through both the 1 us and the
1 ms ramp (typical corner, schematic, a run with XM7 removed).

Note that a beta multiplier holds its transconductance, not its current. The
current follows 1/(mobility x R^2), so it moves with temperature and with the
resistor corner, as the table in section 4 shows (12.7 uA slow and cold,
38 uA with slow devices and low resistors when hot).

2. Lock sampler
===============

Two static master-slave flip-flops sample up and dn on the falling edge of
ref, following Gardner's PFD lock indicator (Phaselock Techniques, chapter
10). Each input passes a minimum inverter, so the PFD output sees about 2 fF
of gate.
The complementary clock phases are matched in delay (one path is an inverter
and a pass gate, the other two inverters), so rising and falling inputs are
sampled at nearly the same instant. hit_up and hit_dn follow the falling edge
and hold for one reference cycle. The bench reads them 3 ns after that edge,
and the logic reads them on the next rising edge.

The aperture is given by two edge placements. A pulse must end later than the
end limit to be caught, and must start earlier than the start limit. Both are
in picoseconds from the 50% point of the falling ref edge, and every pulse
that clears the edge by 100 ps is judged correctly while both limits lie
within plus and minus 100 ps.

3. Window monitor
=================

Two StrongARM comparators decide on the falling edge of ref. The upper one has
an nfet pair and compares vctrl with tap_hi. The lower one has a pfet pair,
because an nfet pair has no headroom at VDD/4 when cold. Each comparator
drives a set-reset latch through two inverters. Driven directly, the latch's
gate load depends on its stored state, and each comparator then holds its
last decision over 20 to 30 mV of input. in_window is the AND of the two latches
and settles half a cycle before the logic's rising edge.

Every comparator input sits behind 200 kohm of res_xhigh_po and 0.25 pF of
MIM. The filters take the decision kick on their own capacitors, so the charge
drawn from the loop filter falls from about 5.2 fC to 0.38 fC per half cycle
(typical corner, schematic, the larger figure from a run with the filters
bypassed). The filters on the tap side match those on the vctrl side, so the
kicks stay common-mode. Their 50 ns time constant is short against the lock
qualification of 256 cycles. The cell has no static current, and its
clocked current is about 35 uA.

The input pairs are 0.5 um long and the latch devices of each StrongARM are
2/0.5 um or larger, because the spread of minimum-length latch devices
dominated the offset with mismatch.

4. Results
==========

All figures below are schematic, from ``signoff sim`` runs of the benches
powerup, lock_sampler and vctrl_mon. The crossings were run once outside the
sign-off configuration, with the same benches on corners of their own.

The table below gives the power-up figures. Settling and start are counted
from the end of the ramp, and zero means that the outputs or the oscillator
were there before the ramp ended. After the 1 ms ramp the oscillator is
started in a second run from its operating point, with the bias held at the
ramp's final state and a 0.5 fC kick into tp. The swing is that of the
oscillator cells as they stood at the time of each run.

======================= ============ ============ ============ ========== ======== =========== ===========
Corner                  Bias settle  Bias settle  Osc. start   Osc. start Swing    Output      Bias power
                        1 us (us)    1 ms (us)    1 us (us)    1 ms (us)  (V)      (uA)        (mW)
======================= ============ ============ ============ ========== ======== =========== ===========
tt_025C_1v80            0            0            0            0.001      1.21     20.25       0.328
ss_125C_1v71            0            0            0            0.002      1.09     21.08       0.325
ff_n40C_1v89            0            0            0            0.001      1.33     20.83       0.354
ss, -40 C, 1.71 V       0            0            0.012        0.007      0.84     12.67       0.195
ff, 125 C, 1.71 V       0            0            0            0.001      1.45     35.96       0.554
ss, 125 C, R and C low  0            0            0            0.002      1.48     38.15       0.589
ff, -40 C, R and C high 0            0            0            0.001      0.84     12.74       0.217
======================= ============ ============ ============ ========== ======== =========== ===========

The table below gives the lock sampler figures. Each run holds 30 judged
pulses (15 on each input) and no false or missed hit occurred in any run.

======================= ================ ==================
Corner                  End limit (ps)   Start limit (ps)
======================= ================ ==================
tt_025C_1v80            -35              -15
ss_125C_1v71            -45              -35
ff_n40C_1v89            -25              -5
ss, -40 C, 1.71 V       -65              -15
ff, 125 C, 1.71 V       -15              -15
ss, 125 C, R and C low  -45              -35
ff, -40 C, R and C high -25              -5
======================= ================ ==================

The table below gives the window monitor figures. The offsets stand at the
floor set by the 1 mV steps near each tap, and in_window was right at the far
points in every run.

======================= ============== ============== ================ ==============
Corner                  Lower offset   Upper offset   Kickback (fC)    Supply (uA)
                        (mV)           (mV)
======================= ============== ============== ================ ==============
tt_025C_1v80            0.5            0.5            0.383            34.6
ss_125C_1v71            0.5            0.5            0.270            36.0
ff_n40C_1v89            0.5            0.5            0.560            35.0
ss, -40 C, 1.71 V       2.5            0.5            0.255            28.0
ff, 125 C, 1.71 V       0.5            0.5            0.496            39.5
ss, 125 C, R and C low  0.5            0.5            0.454            35.5
ff, -40 C, R and C high 0.5            0.5            0.332            35.1
======================= ============== ============== ================ ==============

Eight mismatch samples (seeds 1 to 8) of the monitor bench were run once at
the typical corner, outside the sign-off configuration. The worst offsets were
7 mV at the lower tap and 10 mV at the upper tap, where the steps are 2 mV and
4 mV apart. in_window was right at the far points in every sample.

5. Not run
==========

The sign-off configuration holds no mismatch row for these blocks, so the
monitor offsets it judges are systematic only, and the eight samples above
are the only mismatch runs. The bias mirror spread and the lock sampler's
aperture were not run with mismatch. The logic check of signoff was not run
on the three cells outside these benches.
