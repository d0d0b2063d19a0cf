.. ============================================================================
.. crossings.rst : block and loop benches at range crossings
.. ============================================================================

===========================
Denim-Tank range crossings
===========================

1. Crossings
============

The five corners of the sign-off and range configurations bound the
specification's ranges, with slow devices cold and hot at 1.71 V, fast
devices cold at 1.89 V and hot at 1.71 V, and the resistors and capacitors
at the end that goes with each. Two combinations that the ranges allow are
not corners: the slow process hot with low resistors and capacitors, and the
fast process cold with high ones. ``make crossings`` runs the block and loop
benches there once, outside CI. The table below gives them.

===================== ======= ====== ======= ========
Crossing              Process Temp.  VDD (V) R and C
                              (°C)
===================== ======= ====== ======= ========
ss_125C_1v71_rclow    ss      125    1.71    low
ff_n40C_1v89_rchigh   ff      −40    1.89    high
===================== ======= ====== ======= ========

Every bench feeds its blocks from the bias cell at the crossing, which gives
38.2 uA (ss_125C_1v71_rclow) and 12.7 uA (ff_n40C_1v89_rchigh) on its
beta-multiplier outputs and 25.3 and 22.5 uA on its CML outputs (power-up
bench).

2. Runs
=======

The runs are those of ``make crossings`` on the cells and benches of commit
5a5af4b (the later commits 7399322 and fefd989 change only the documents and
the core bench, which the crossings do not run). Each is ``signoff sim
crossings/denim_crossings.toml BENCH --corner CORNER --samples 0 -j 1``,
three at a time with the loop runs first, with the extracted core and the
other blocks as schematics. The mismatch samples and the model and drift
benches are left out. tools/crossings.py reads every run and judges each row
against its limit. The table below gives each run's time.

============= ===================== ======== =======
Bench         Crossing              Wall (s) CPU (s)
============= ===================== ======== =======
loop          ss_125C_1v71_rclow    688      465
loop          ff_n40C_1v89_rchigh   896      546
vco           ss_125C_1v71_rclow    163      163
vco           ff_n40C_1v89_rchigh   199      165
pump          ss_125C_1v71_rclow    259      106
pump          ff_n40C_1v89_rchigh   276      114
divider       ss_125C_1v71_rclow    165      70
divider       ff_n40C_1v89_rchigh   153      71
counters      ss_125C_1v71_rclow    139      63
counters      ff_n40C_1v89_rchigh   242      102
div4          ss_125C_1v71_rclow    83       33
div4          ff_n40C_1v89_rchigh   102      40
powerup       ss_125C_1v71_rclow    160      61
powerup       ff_n40C_1v89_rchigh   122      46
lock_sampler  ss_125C_1v71_rclow    25       9
lock_sampler  ff_n40C_1v89_rchigh   22       9
vctrl_mon     ss_125C_1v71_rclow    79       31
vctrl_mon     ff_n40C_1v89_rchigh   84       35
============= ===================== ======== =======

Every run ended and printed its figures. The in-lock run of the whole loop
at ff_n40C_1v89_rchigh, which had not found its operating point within 30
minutes at an earlier commit, ran to its end.

3. Results
==========

The table below gives every row that these benches judge, with MISS beside a
figure outside its limit. Rows that the specification holds at typical only
are given for reference and not judged.

============================ ========== =================== ====================
Row                          Limit      ss_125C_1v71_rclow  ff_n40C_1v89_rchigh
============================ ========== =================== ====================
bank_low                     ≤ 3.85     3.618 GHz           3.394 GHz
bank_high                    ≥ 4.03     4.344 GHz           4.358 GHz
band_overlap                 ≥ 1        96.7 MHz            115.1 MHz
ref_spur                     ≤ −42      −56.9 dBc           −67.0 dBc
static_phase_error           ≤ 50       43.8 ps             22.8 ps
lock_corners                 ≤ 50       11.7 ps             5.6 ps
model_agreement              ≤ 20       3.8%                18.9%
power (typical only)         ≤ 36       26.3 mW             23.6 mW
pump_on_time                 ≤ 250      257.2 ps MISS       139.2 ps
pump_mismatch                ≤ 2        1.16%               0.36%
pump_slope                   ≤ 10       36.5% MISS          8.4%
pfd_range                    0          0                   0
divider_fmax                 ≥ 4.84     4.84 GHz            5.3 GHz
divider_mc_margin            ≥ 50       99.3 ps             184.8 ps
counters_residue, _ratio     0          0                   0
div4_fmax                    ≥ 4.84     5.4 GHz             6.0 GHz
div4_min_pulse               ≥ 450      494.4 ps            479.0 ps
bias and oscillator start    ≤ 2 us     met                 met
bias_compliance              ≤ 5        2.4%                2.0%
sampler hits, monitor rows   0          0                   0
split_count, split_sign      0          0                   0
clk_out                      0          0                   0
bias_power (typical only)    ≤ 0.5      0.586 mW            0.362 mW
============================ ========== =================== ====================

The loop locks at both crossings, with 11.7 and 5.6 ps of lock error, and
the bank, divider, counters, divide-by-4 and support blocks meet every row.
The stretch row static_phase_error_budget (20 ps) misses at both, as it does
at every corner.

4. Misses
=========

Two rows miss, both of the pump at ss_125C_1v71_rclow, and they stand in the
pending list as crossing_pump_hot_rclow.

1. pump_on_time is 257.2 ps against 250 ps. The on-time is longest hot on
   the slow process at every corner (238 ps at ss_125C_1v71), and at this
   crossing it is 19 ps longer still. Its cause was not traced.
2. pump_slope is 36.5% against 10%. The charge slope at 3VDD/4 falls as at
   the sign-off corners (design failures, 13.8). Here the low resistors
   raise Icp at code 32 to 403 uA, 33% above ss_125C_1v71. The slope was
   not traced further.

The four crossings run before the range corners existed (commits e68dff4
and 3e89f52) are now covered by the range corners ss_n40C_1v71 and
ff_125C_1v71 and by the two crossings above. Their misses and the changes
made for them are in the design failures, sections 11 and 13.
