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
The prescaler's CMOS output was changed afterwards (section 8.1). The
divider and counters figures at every crossing, and the loop figures at
ss_n40C_1v71, ff_125C_1v71 and ss_125C_1v71_rclow, come from ``signoff
sim`` runs at commit 3e89f52. The loop figures at ff_n40C_1v89_rchigh are
those of commit e68dff4 (section 8.1).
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
divider_fmax (GHz)         ≥ 4.84   4.0       0         0           4.84
divider_mc_margin (ps)     ≥ 50     none      162.0     none        117.3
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
Band                                        10        10        9           11
Pump code                                   26        23        23          18
lock_corners (ps)                  ≤ 50     9.81      16.28     11.05       5.72
model_agreement (%)                ≤ 20     8.52      3.87      9.60        17.81
split_count (count)                ≤ 0      0         0         0           0
split_sign (count)                 ≤ 0      0         0         0           0
clk_out (count)                    ≤ 0      0         0         0           0
Power in lock (mW), row at tt only ≤ 36     14.8      29.5      28.8        17.4
CPU time (s)                                520       445       454         469
================================== ======== ========= ========= =========== ============

The loop locks at every crossing, each row met. At ss, −40 °C it did so
only after the change to the prescaler's CMOS output (section 8). Before it,
the in-lock run on transistors gave no whole fb pulse in its first 30 ns,
and every loop row there was missed.

8. Misses
=========

The misses below stand at the crossings. Only the first was mended in
part, by the change to the prescaler's CMOS output in section 8.1. The
others have no small and clear fix. The runs at 20 uA named below used a working copy of
the crossing configuration without bias_ua (divider and counters benches,
commit 5e8ff3d, schematic).

1. Divider chain with the cold bias (ss_n40C_1v71). At 12.67 uA the
   prescaler's tails carry about 0.25 mA. Before the change in section 8.1
   the chain gave no counter clock even at 4.0 GHz, and the loop bench
   missed every row for the same cause. With 20 uA on the ib pins at the
   same crossing it divided exactly at 4.0 GHz and stopped at 4.84 GHz. The
   chain now divides exactly at 4.0 GHz and the loop locks, but at 4.84 GHz
   it still gives no mc transition and no whole fb period. There the counter
   clock runs steadily at 2.42 GHz, 240 ps high and 174 ps low, while mc and
   fb never leave 0 V (divider bench, commit 3e89f52), so the limit lies
   past the prescaler's output. It was not traced further. At ff_n40C_1v89_rchigh, on 12.74 uA, the chain divided
   exactly at 4.0 GHz only, and it now divides to 4.84 GHz with a 117.3 ps
   mc margin. Best figure: divider_fmax 4.0 GHz (ss_n40C_1v71).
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
6. Loop at ff_n40C_1v89_rchigh after the change in section 8.1 (commit
   3e89f52). The in-lock run on transistors stayed in ngspice's transient
   operating point for more than 30 minutes and was stopped, so every loop
   row there is unmeasured with the change. Its figures in section 7 are
   those before it.

The cold divider and pump misses follow the bias current. A CML stage's
swing scales as I x R, and with a beta-multiplier bias I x R follows
1/(mobility x R), so the swing is lowest when cold with high resistors, where
the pump current is lowest too.

8.1 CMOS output of the prescaler at the cold crossing
-----------------------------------------------------

The prescaler's CMOS output is a differential pair on Q1 with a pfet mirror
load. Its single-ended output cout drives stage 2, an inverter that trips
high, whose output b1 clocks the modulus flop and drives the stage 3 buffer.
The cause of the cold miss was found in a copy of the divider bench's deck
at ss_n40C_1v71 and 4.0 GHz, with the converter's nodes saved (schematic,
commit b483c52). At ss, −40 °C a standard pfet of 8/0.15 um needs 1.14 V of
gate drive at 125 uA, against 0.80 V for an lvt pfet of 16/0.35 um (DC run
at the same crossing). The mirror node therefore sits at 0.48 to 0.59 V, and
the pair's common source at 0.35 to 0.49 V. The pair works in triode with
about 0.1 V across it and hardly steers the mirror, so cout rises no higher
than 1.10 V and only for a third of the cycle. Stage 2 trips near 1.1 V at
this crossing, so b1 stays between 1.12 and 1.72 V and the counters get no
clock.

The mirror is now lvt, with a 16/0.35 um diode and a 10/0.35 um output, and
the stage 2 pfet is lvt at 6/0.35 um with a 3/0.15 um nfet. The table below
gives the levels of the same deck, over the run after its first 10 ns,
before and after the change (commit 3e89f52 for the change).

================ ================= =================
Node             Before (V)        After (V)
================ ================= =================
Q1 (one side)    1.34 to 1.65      1.29 to 1.65
Common source    0.35 to 0.49      0.33 to 0.55
Mirror node      0.48 to 0.59      0.75 to 0.99
cout             0.39 to 1.10      0.35 to 1.60
b1               1.12 to 1.72      −0.01 to 1.76
Counter clock    0 (never rises)   −0.05 to 1.78
================ ================= =================

The change was reached in the steps below. The probe runs used copies of
the divider bench's deck at one frequency with the sizes changed in the
copy (schematic, commit b483c52). The other runs are the divider bench by
``signoff sim``. The mirror is given as diode and output widths, all lvt
at 0.35 um, and stage 2 as pfet and nfet widths.

== ===================================== ================================================
#  Change                                Run and result
== ===================================== ================================================
1  Mirror 16 and 16 um, stage 2          Probe at 4.0 GHz. At ss_n40C_1v71 cout swings
   unchanged                             0.40 to 1.67 V, but b1 reaches only 0.71 V, so
                                         no counter clock. The standard pfet of stage 2
                                         cannot charge b1 within the short low of cout.
                                         The counter clock is high for 70% of the cycle
                                         at tt_025C_1v80 (51% before) and 63% at
                                         ss_125C_1v71 (49%).
2  Mirror 8 and 8 um, stage 2 unchanged  Probe at ss_n40C_1v71. The operating point
                                         does not converge, since cout then rests at
                                         the trip point of stage 2, and the transient
                                         operating point ran for more than 400 s.
3  Mirror 16 and 10 um, stage 2          Probe at ss_n40C_1v71. b1 reaches 0.91 V, no
   unchanged                             counter clock.
4  Mirror 16 and 10 um, stage 2 lvt      Divider bench, commit 3e89f52 less the nfet
   pfet 6/0.35 um, nfet 2.2 um           width. ss_n40C_1v71: divides at 4.0 GHz,
                                         divider_fmax 4.0 GHz, mc margin 15.2 ps.
                                         ff_n40C_1v89_rchigh: 4.84 GHz, 126.9 ps.
                                         tt_025C_1v80: 5.3 GHz, 143.6 ps. ss_125C_1v71:
                                         4.0 GHz, no mc transition at 4.84 GHz, so not
                                         kept.
5  Mirror 8 and 5 um, stage 2 as in 4    Probe at ss_125C_1v71, 4.84 GHz. cout peaks at
                                         1.13 V, no counter clock.
6  Mirror 12 and 8 um, stage 2 as in 4   Same probe. fb periods of 30 cycles.
7  Mirror 16 and 10 um, stage 2 lvt      Same probe. fb periods of 31 and 32 cycles,
   pfet 6 um, nfet 3 um (kept)           mc margin 61.5 ps at the CML latch.
8  Mirror 16 and 10 um, stage 2 8 and    Same probe. fb periods of 30, 13.5 and 19.5
   4 um                                  cycles.
9  Mirror 16 and 12 um, stage 2 6 and    Same probe. No mc transition.
   3 um
10 Mirror 16 and 8 um, stage 2 8 and     Same probe. No counter clock.
   3 um
== ===================================== ================================================

Change 7 holds every sign-off row rerun, as given in the table below
(schematic blocks, the extracted oscillator core in the loop, commit
3e89f52). The mc margin at ss_125C_1v71 falls from 93.8 to 58.1 ps, and
the neighbouring sizes in the table above fail at that corner at 4.84 GHz,
so the setting has little room.

============================ ======== ============ ============ ============
Figure                       Limit    tt_025C_1v80 ss_125C_1v71 ff_n40C_1v89
============================ ======== ============ ============ ============
divider_fmax (GHz)           ≥ 4.84   5.3          4.84         5.3
divider_mc_margin (ps)       ≥ 50     138.1        58.1         176.0
counters_residue (count)     ≤ 0      0            0            0
counters_ratio (count)       ≤ 0      0            0            0
lock_corners (ps)            ≤ 50     12.35        3.24         0.29
model_agreement (%)          ≤ 20     16.60        15.24        12.23
split_count (count)          ≤ 0      0            0            0
split_sign (count)           ≤ 0      0            0            0
clk_out (count)              ≤ 0      0            0            0
Power in lock (mW)           ≤ 36     21.93        20.85        23.94
============================ ======== ============ ============ ============

The change costs the operating point at one crossing. At
ff_n40C_1v89_rchigh the loop bench's in-lock run (commit 3e89f52) gave no
result within 30 minutes and was stopped. The operating point of a copy of
its deck does not converge within 300 s with the lvt mirror, with or
without the lvt stage 2, while it converges in 16 s with the standard mirror
and stage 2, and in 29 s with the lvt stage 2 alone. Change 2 above met the same problem at
ss_n40C_1v71. The loop runs at the other three crossings and three
sign-off corners started normally.

Before the change the datasheet gave 5.3, 4.84 and 5.3 GHz, 147, 94 and
184 ps of mc margin, lock errors of 12.5, 3.3 and 0.3 ps, model agreement
of 16.8, 15.1 and 12.2%, and 21.9 mW at tt_025C_1v80 (Denim-Tank datasheet,
section 6). The prescaler's supply draws 6.70, 6.14 and 6.97 mW in the
divider bench, against 6.66 and 6.12 mW before at tt_025C_1v80 and
ss_125C_1v71.

9. Not run
==========

The mismatch row static_phase_error_mismatch was left out (``--samples
0``). The model and drift benches, and with them bandwidth, phase margin,
lock time, jitter and drift_reserve, were not run at the crossings, nor was
the whole loop's full form. No other crossing of the ranges was run, such as typical devices at either
temperature end.
