.. ============================================================================
.. crossings.rst : block and loop benches at range crossings
.. ============================================================================

===========================
Denim-Tank range crossings
===========================

1. Crossings
============

The three sign-off corners move process, temperature, supply and the
resistor and capacitor corner together. The four crossings below break
those pairings within the specification's ranges. Slow devices run cold and
fast devices hot, both at 1.71 V, and each process runs at its own sign-off
temperature and supply with the other resistor and capacitor corner. The bias, lock sampler and
window monitor benches ran at these crossings earlier (Denim-Tank support
blocks, section 4). They run there again here, with the oscillator, pump,
divider, counters, divide-by-4 and loop benches.

The block benches feed their ib pins from ideal sources, at 20 uA in
sign-off. The bias cell's current follows 1/(mobility x R^2), so at the
crossings it moves from 12.7 to 38 uA, and every block bench there runs at
the bias cell's own current. Each crossing sets it as the corner parameter
bias_ua, and make crossings runs the power-up bench at the same crossing and
lists a difference of more than 3% from its ib_cp output as a miss. The loop
bench runs the bias cell itself.

The table below gives the crossings and the bias current that the block
benches ran at.

===================== ======= ====== ======= ======== ==========================
Crossing              Process Temp.  VDD (V) R and C  Bias (uA), power-up ib_cp
                              (°C)
===================== ======= ====== ======= ======== ==========================
ss_n40C_1v71          ss      −40    1.71    high     12.67
ff_125C_1v71          ff      125    1.71    low      35.95
ss_125C_1v71_rclow    ss      125    1.71    low      38.15
ff_n40C_1v89_rchigh   ff      −40    1.89    high     12.74
===================== ======= ====== ======= ======== ==========================

2. Runs
=======

``make crossings`` runs the loop, vco, pump, divider, counters, div4,
powerup, lock_sampler and vctrl_mon benches at the four crossings, each as
``signoff sim crossings/denim_crossings.toml BENCH --corner CROSSING
--samples 0 -j 1``, three at a time with the loop runs first. The configuration includes the
loop's sign-off configuration and adds the four corners. It lies outside
signoff/, so CI never runs it. tools/crossings.py then prints every figure,
compares each row's figure with the row's limit, and lists every miss and
every run that crashed, timed out or printed nothing. It exits non-zero
while any of them stands, so the target fails today.

Every figure below comes from ``make crossings`` at commit e68dff4. The
lock sampler and window monitor runs were added at commits 353bb89 and
96426a0, whose benches, cells and configurations are those of e68dff4.
The later merge of the flow and bring-up work added the flow bench and its
entries, and changed none of the benches or cells run here.
The oscillator core is the extracted netlist in the vco, pump, loop and
power-up benches. Every other block is a schematic. Rows limited to the
typical corner (lock_typical, power, bias_power) are printed for reference
and do not count as misses. Stretch rows gate nothing.

3. Oscillator
=============

The table below gives the vco bench's figures against the rows' limits.
Swings are differential peak-to-peak.

========================== ======== ============ ============ ============ ============
Figure                     Limit    ss_n40C      ff_125C      ss_125C      ff_n40C
                                    _1v71        _1v71        _1v71_rclow  _1v89_rchigh
========================== ======== ============ ============ ============ ============
bank_low (GHz)             ≤ 3.85   3.464        3.571        3.617        3.395
bank_high (GHz)            ≥ 4.03   4.360        4.291        4.342        4.361
band_overlap (MHz)         ≥ 1      32.5         105.7        96.9         115.3
Least tuning range (%)              1.97         3.66         3.40         4.27
Smallest tank swing (V)             1.18         2.61         2.72         1.22
Buffer swing, 4.84 GHz (V)          0.63         1.20         1.28         0.62
Core power (mW)                     2.58         7.02         6.44         2.93
========================== ======== ============ ============ ============ ============

Every bank row is met. At the cold crossings the core's tail follows the
12.7 uA bias, and the smallest tank swing is 1.2 V against 2.6 to 2.7 V when
hot. At ss, −40 °C the least tuning range is 1.97%, and the bands still
overlap by 32.5 MHz.

4. Pump
=======

The table below gives the pump bench's figures against the rows' limits.

======================================= ======== ========= ========= =========== ============
Figure                                  Limit    ss_n40C   ff_125C   ss_125C     ff_n40C
                                                 _1v71     _1v71     _1v71_rclow _1v89_rchigh
======================================= ======== ========= ========= =========== ============
static_phase_error (ps)                 ≤ 50     58.97     27.65     6.71        14.99
ref_spur (dBc)                          ≤ −42    −64.7     −65.5     −64.0       −72.9
pump_on_time (ps)                       ≤ 250    187.3     187.5     214.0       142.4
pump_mismatch (%)                       ≤ 2      0.84      1.73      1.21        0.33
pump_slope (%)                          ≤ 10     64.8      15.7      4.98        4.74
pfd_range (count)                       ≤ 0      0         0         0           0
static_phase_error_budget, stretch (ps) ≤ 20     58.97     27.65     6.71        14.99
Icp at code 32, VDD/4 (uA)                       180.6     415.5     376.9       364.9
======================================= ======== ========= ========= =========== ============

static_phase_error and pump_slope are missed at ss, −40 °C, and pump_slope
at ff, 125 °C (section 8). The stretch budget of 20 ps is missed at both.

5. Divider, counters and divide-by-4
====================================

The table below gives the figures of the divider, counters and div4 benches
against the rows' limits.

========================== ======== ========= ========= =========== ============
Figure                     Limit    ss_n40C   ff_125C   ss_125C     ff_n40C
                                    _1v71     _1v71     _1v71_rclow _1v89_rchigh
========================== ======== ========= ========= =========== ============
divider_fmax (GHz)         ≥ 4.84   0         0         0           4.0
divider_mc_margin (ps)     ≥ 50     none      184.7     none        none
counters_residue (count)   ≤ 0      0         0         0           0
counters_ratio (count)     ≤ 0      2         0         0           0
div4_fmax (GHz)            ≥ 4.84   4.84      6.0       5.4         6.0
div4_min_pulse (ps)        ≥ 450    492.9     487.8     493.7       479.0
div4 power (mW)                     2.01      3.10      2.92        2.81
========================== ======== ========= ========= =========== ============

A figure of 0 means that not even 4.0 GHz divides exactly, and "none" that
no mc edge could be timed, so the row fails as unmeasured. The divide-by-4
holds both rows at every crossing, with the fmax of its earlier crossing runs
and pulses within 0.4 ps of them (Denim-Tank design failures, section 4.9).

6. Lock sampler and window monitor
==================================

The table below gives the figures of the lock_sampler and vctrl_mon benches
against the rows' limits. Every row is met. The monitor offsets stand at the
floor of the 1 mV steps except at ss, −40 °C.

=============================== ======== ========= ========= =========== ============
Figure                          Limit    ss_n40C   ff_125C   ss_125C     ff_n40C
                                         _1v71     _1v71     _1v71_rclow _1v89_rchigh
=============================== ======== ========= ========= =========== ============
sampler_false_hits (count)      ≤ 0      0         0         0           0
sampler_missed_hits (count)     ≤ 0      0         0         0           0
mon_offset_lo (mV)              ≤ 20     2.5       0.5       0.5         0.5
mon_offset_hi (mV)              ≤ 20     1.5       0.5       0.5         0.5
mon_window (count)              ≤ 0      0         0         0           0
mon_kickback (fC)               ≤ 1      0.254     0.495     0.454       0.332
=============================== ======== ========= ========= =========== ============

7. Loop
=======

The table below gives the loop bench's figures against the rows' limits.

================================== ======== ========= ========= =========== ============
Figure                             Limit    ss_n40C   ff_125C   ss_125C     ff_n40C
                                            _1v71     _1v71     _1v71_rclow _1v89_rchigh
================================== ======== ========= ========= =========== ============
Band                                        −         10        9           11
Pump code                                   −         23        23          18
lock_corners (ps)                  ≤ 50     failed    16.29     11.05       5.72
model_agreement (%)                ≤ 20     failed    3.87      9.55        17.81
split_count (count)                ≤ 0      failed    0         0           0
split_sign (count)                 ≤ 0      failed    0         0           0
clk_out (count)                    ≤ 0      failed    0         0           0
Power in lock (mW), row at tt only ≤ 36     failed    29.4      28.7        17.4
CPU time (s)                                271       437       428         469
================================== ======== ========= ========= =========== ============

The loop locks at three crossings, each row met. At ss, −40 °C the in-lock
run on transistors gives no whole fb pulse in its first 30 ns, so the bench
stops and every loop row there is missed (section 8).

8. Misses
=========

The misses below stand at the crossings. None was mended, because none has
a small and clear fix. The runs at 20 uA named below used a working copy of
the crossing configuration without bias_ua (divider and counters benches,
commit 5e8ff3d, schematic).

1. Divider chain with the cold bias (ss_n40C_1v71). At 12.67 uA the
   prescaler's tails carry about 0.25 mA, and the chain gives no counter
   clock even at 4.0 GHz. With 20 uA on the ib pins at the same crossing it
   divides exactly at 4.0 GHz and stops at 4.84 GHz. The loop bench misses
   for the same cause. Its in-lock deck, run again with the prescaler's
   nodes saved, shows the first latch pair swinging 0.56 V differential
   while the CMOS output stage never switches, so the counters get no clock
   and fb no pulse. At ff_n40C_1v89_rchigh, on 12.74 uA, the chain divides
   exactly at 4.0 GHz only. A 30/0.5 um output stage tail in place of
   20/0.5 um, tried in a working copy at commit 5cb23ba, makes
   ff_n40C_1v89_rchigh divide exactly to 4.84 GHz with a 171 ps mc margin,
   but leaves ss_n40C_1v71 without a counter clock and stops all three
   sign-off corners at 4.0 GHz, so it was not kept. Best figure:
   divider_fmax 4.0 GHz (ff_n40C_1v89_rchigh).
2. Divider chain when hot with low resistors (ff_125C_1v71,
   ss_125C_1v71_rclow). Driven by the bench's tank amplitude of 0.3 V on
   each side, the prescaler's clock reaches 0.55 to 0.67 V peak-to-peak
   differential, but its first latch pair swings less than 0.2 V and does
   not divide at 4.0 GHz. At ff, 125 °C it counts 32 and 34 cycles for
   N = 31 and 32 at 4.84 GHz. With 20 uA on the ib pins neither crossing
   divides exactly at 4.0 or 4.84 GHz, so the bias current is not the cause.
   Cross pairs of 8 um in place of 6 um in the 0.4 mA latches, tried in a
   working copy at commit e68dff4, did not restore the division either. The
   loop locks at both crossings with exact counts, where the real tank
   swings 2.6 to 2.7 V.
3. Counters at ss_n40C_1v71. mc stays high for one cycle fewer than S in two
   fb periods at the 2.42 GHz clock, while the fb periods are correct
   (counters_ratio 2). The count is the same with 20 uA on the ib pins, and
   the counters take no bias.
4. Pump at ss_n40C_1v71. With ib_cp at 12.67 uA, Icp at code 32 falls from
   181 uA at VDD/4 to 112 uA at 3VDD/4, and the charge slope at 3VDD/4 is
   1.65 times that Icp (pump_slope 64.8%). The static phase error at the
   lowest trim code and VDD/4 is 58.97 ps.
5. Pump at ff_125C_1v71. The charge slope at 3VDD/4 is 0.84 of Icp
   (pump_slope 15.7%).

The cold divider and pump misses follow the bias current. A CML stage's
swing scales as I x R, and with a beta-multiplier bias I x R follows
1/(mobility x R), so the swing is lowest when cold with high resistors, where
the pump current is lowest too.

9. Not run
==========

The mismatch row static_phase_error_mismatch was left out (``--samples
0``). The model and drift benches, and with them bandwidth, phase margin,
lock time, jitter and drift_reserve, were not run at the crossings, nor was
the whole loop's full form. No other crossing of the ranges was run, such as typical devices at either
temperature end.
