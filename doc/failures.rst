.. ============================================================================
.. failures.rst : design failures met, with cause and fix
.. ============================================================================

==========================
Denim-Tank design failures
==========================

Each failure below was met in a simulation of the schematic or the extracted
core, in the logic's RTL bench or flow, or in the bring-up code's cases, as
its section says. It is given with its cause and its fix, or with the
attempts made where the limit is still missed.

1. Oscillator
=============

1.1 Kit multiplier ignored
--------------------------
``mult=`` on the kit's nfet, pfet and MIM devices gave the same current or
capacitance as one device under the continuous models. Every repeated device
now uses ``nf=`` or repeated instances, and no cell relies on ``mult=``.

1.2 Bank far too high
---------------------
The first bank tuned from 6.8 to 8.5 GHz, because the fixed tank capacitance
was too small for the coil. The coil was raised to 1.5 nH and a fixed MIM
capacitor placed across the tank.

1.3 Tail in triode at the slow corner
-------------------------------------
With standard-threshold nfets in the cross-coupled pair, the pair's gate-source
voltage left the tail without headroom at ss_125C_1v71. The pair now uses
nfet_01v8_lvt.

1.4 Varactor tuning only below VDD/2
------------------------------------
With the tank common mode near VDD/2 and the body effect on the varactor, the
channel never formed in the upper half of the window. The varactor is now an
lvt device and the wide pfet pair lifts the common mode to about 1.1 V. The top
quarter of the window is still flat on the lowest bands.

1.5 Low-threshold pfet at minimum length
----------------------------------------
A pfet_01v8_lvt at l = 0.15 made ngspice exit with code 1 and no message. The
device is not used.

1.6 Drift reserve missed over temperature
-----------------------------------------
The drift bench calibrates at one supply and temperature extreme and runs at
the others. At 1.71 V and typical process the lock voltage moves 0.47 V from
−40 to 125 °C, because the tank common mode rises 0.13 V as the pfet threshold
falls and the varactor threshold moves as well. The plan reserves 0.2 V. The
row drift_reserve is missed, and stays in the pending list. Three attempts are
recorded, each with the drift bench at tt_025C_1v80, schematic:

1. lvt varactor with the wide pfet pair (the design as built): −378 mV, a
   bound only, since 4 of the 12 cases miss 4.000 GHz inside the window.
2. plain nfet_01v8 varactor: the shift falls to 0.43 V and the upper window
   flattens further. Not kept.
3. common-mode feedback holding the tank at 0.6 VDD through an lvt pfet header:
   the common mode held within 25 mV, but the frequency at fixed vctrl fell
   4% and the feedback loop took 60 ns to settle. Not kept.

A fix needs the plan to change: a larger reserve with wider bands, or a
calibration that follows temperature. The drift bench with settled curves
(section 1.7) gives the same bound of −378 mV at all three corners (signoff sim,
schematic, commit 744df09).

1.7 Frequency read before the core settled
------------------------------------------
The oscillator benches first read the frequency 5 to 9 ns after the start-up
kick. After start-up the core's tail node rises 0.11 V and its ib node falls
22 mV with a time constant of about 9 ns, and the frequency rises 13 to 15 MHz
meanwhile (band 8 at VDD/2, tt_025C_1v80, schematic). Every band read low by
that much, and the gain at mid-window read 212 in place of 232 MHz/V (vco
bench at tt_025C_1v80, schematic, commit f9dac38 before the fix and 744df09
after it).

The benches now run the bands one after another in one ngspice process, each
band in a transient of its own with vctrl stepped through its levels. The first
band of a process settles for 35 ns, and each later
band starts its tail and ib nodes where the last band left them, through .ic
parameters changed by alterparam and reset, and settles for 5 ns. This agrees
within 1.2 MHz with a 35 ns settle on every band. Switching the band inside one
running transient was tried and not kept, because the frequency was still 4 MHz
off 15 ns later. The single-point oscillator runs that the pump and loop
benches call still read at 5 ns.

2. Bias, lock sampler and window monitor
========================================

2.1 Bias stuck at 0.23 uA
-------------------------
The beta multiplier's K = 4 device was first written as one instance with
``mult=4``, which the kit's models ignore, so K was 1 and the core settled at
its degenerate point. The four devices are now repeated instances.

2.2 Bias headroom at 1.71 V and cold
------------------------------------
A standard pfet needs about 1.35 V of source-gate voltage at 20 uA, which left
the mirrors without headroom at 1.71 V and −40 °C. The mirrors use
pfet_01v8_lvt, and the resistor was retuned from 16.5 to 17 um.

2.3 Window monitor holding its last decision
--------------------------------------------
With each StrongARM driving its set-reset latch directly, the latch's gate load
depended on its stored state, and the comparator held its last decision over
20 to 30 mV of input (an offset of 25 mV). Two inverters now sit between each
comparator and its latch, and the offset is 0.5 mV, the step of the bench.

2.4 Window monitor mismatch
---------------------------
Minimum-length latch devices gave offsets up to 16 mV over eight mismatch
samples. Pair and latch devices are now 0.5 um long. A first try with 4/1
pairs did not reduce the spread and raised the kickback to 0.68 fC.

2.5 Lock sampler aperture skew
------------------------------
One clock phase of the flip-flops was a stage earlier than the other, so rising
and falling inputs were sampled 60 ps apart. The phases are now matched (an
inverter and an always-on pass gate against two inverters).

2.6 Bench faults
----------------
The sampler bench first placed its pulses 50 ps off the 50% point of the
falling edge. Power-up currents carried the tank's ripple and are now averaged
over 1 ns. Kickback was first read from runs too short for the input filters to
settle and now comes from a 30-cycle run. The shared runner first treated a
recovered convergence warning as a failed run.

2.7 Power-up state handover at the fast corner
----------------------------------------------
The power-up bench now runs the VDD ramp with a 1 ns time step while the
core's bias is off, and hands its node voltages to a run with a 5 ps step. At ff_n40C_1v89 the first such
handover blew up, because forcing the coil's inner node let the inductor take
a large current that kicked the tank. The inner node is now left to the
operating point, and the figures match the single-run bench within 0.03% at
tt_025C_1v80 (power-up bench by signoff sim, schematic).

3. PFD, pump, filter and preset
===============================

3.1 Kit multiplier in the pump reference
----------------------------------------
The pump's reference current first came out at 4% of its target, because the
kit's ``mult`` scales mismatch only. Total widths and ``nf=`` are used instead.

3.2 Standard pfets at long channel
----------------------------------
The pump mirrors sat at 1.2 to 1.5 V of source-gate voltage, because the
standard pfet's threshold rises past 1 V at lengths of 0.5 um and more. Analog
pfets in the pump are now pfet_01v8_lvt.

3.3 Amplifiers out of range at the window ends
----------------------------------------------
The unity-gain buffer and the replica servo clipped near their tail voltages
with vctrl at VDD/4 or 3VDD/4. Both now use complementary input pairs, and the
reference amplifier was moved to an nfet input on the 12/17 tap of its ladder.

3.4 Replica servo with a second stable state
--------------------------------------------
Comparing the replica with the off-branch node let the servo settle with that
node collapsed to ground, and vctrl drifted with about 20 uA. The servo now
compares the replica with vctrl.

3.5 UP current falling at VDD − 0.4 V
-------------------------------------
A 1 um UP source lost 5 to 6% of its current at the top of the window through
its output conductance. The source is now 640/2 um.

3.6 On-time too long
--------------------
The first reset path gave an UP window of 446 ps at ss_125C_1v71 against a
budget of 250 ps. The reset path was shortened to a NOR and two inverters, and
the window is now 246 ps there.

3.7 Static phase error at VDD/4
-------------------------------
The static phase error at VDD/4 reached 38 to 44 ps at the slow corner, because
the pfet steering pair broke before it made and the large source's drain
capacitance stored charge. Skewed drivers and fingered large devices brought it
within 20 ps at both window ends and every corner. Explicit overlap logic was
tried and dropped, because its 45 ps of gate delay ate the current window.

3.8 Pump gain below Icp near lock
---------------------------------
Near zero phase error the pump delivered 50 to 70% of Icp at VDD/4, which
amplified mismatch (3 of 20 samples over 50 ps). Faster DN window edges fixed
it, and those samples now give 25 to 32 ps. The gain near lock was still 0.8
to 1.6 times Icp in the filter scans of that bench, and 3.13 gives its cause
and fix.

3.9 Fault that crashed the bench
--------------------------------
A planted replica sink of 24 um and then 20 um moved the zero crossing outside
the phase scan, so the bench stopped with an error instead of failing the row.
The bench now widens its scan when the first finds no zero. The planted width
was 18 um until the change in 3.13 left that only 1.3 ps past the limit at
ss_125C_1v71, and it is now 20 um (109 ps there, 79 ps at tt_025C_1v80).
With the smaller DN switches of 3.14 it gives 94.0 ps at tt_025C_1v80 (pump
bench by signoff sim with the patch applied, schematic, commit e3150f5).

3.10 Static phase error budget
------------------------------
The design budget of 20 ps (a stretch row that gates nothing) is missed at
ss_125C_1v71 by 0.4 ps and reaches 32 ps over the 20 mismatch samples. The
specification's 50 ps limit is met. Attempts, pump bench at ss_125C_1v71:
symmetric drivers 38 ps, skewed drivers 44 ps, fingered devices with
rebalanced drivers 20.2 ps, faster DN edges 20.4 ps nominal. With the
saturated UP switches of 3.13 the budget is met at every corner, at 19.3,
16.0 and 9.9 ps (pump bench at commit 83680e3).

3.11 PFD output lost when fb leads
----------------------------------
The first PFD flops were the two-stage dynamic form, whose active-low output
node precharges again as soon as the flop's clock input falls. The counters
drive fb high for about 0.65 ns each period, so with fb leading ref by more
than that the DN pulse had ended before ref arrived, and the PFD gave UP until
ref fell. The loop then corrected a lead in the wrong direction (pfd and cp at
code 32, vctrl 0.9 V, tt: +567 to +1095 fC a cycle for leads of 0.6 to 3 ns).
Each flop now has a third, clocked stage with its own reset pull-down, so its
output holds after the clock falls until the reset. The pump bench counts
offsets of 0.3 to 3 ns either way with a 0.65 ns fb pulse whose charge has the
wrong sign (row pfd_range, 0 at every corner), and counts them again with the
4 ns fb pulse of the widened counters. The hold stage added about
70 ps to the on-time, which a faster reset delay took back, and the drivers
were rebalanced because the two flops now release together.

3.12 PFD hold node set at the operating point
---------------------------------------------
With ``en`` high from the start, the new hold node floated and came out set in
the operating point, so ``up`` sat at 1.56 V at time zero and the pump bench
found no UP pulse in its first cycle at 3VDD/4. The bench now takes the
operating point with ``en`` low and raises it at 0.3 ns, as the loop bench
already did with ``pfd_en``.

3.13 Charge slope below Icp at 3VDD/4
-------------------------------------
The slope of the net charge per cycle at its zero-charge offset, over the DC
Icp, was 1.04, 1.05 and 0.78 at VDD/4, VDD/2 and 3VDD/4 (pump bench at
tt_025C_1v80, commit 6ab607b). With fb 100 to 300 ps late at 3VDD/4 the charge
grew by 300 to 320 fC for each nanosecond of lag, against an Icp of 390 uA.
The UP switches sat in triode with their gates at vss, so up_source followed
vctrl. While UP ran alone, vctrl rose and the capacitance on up_source took
its share of the current. That capacitance was 0.36 pF at 3VDD/4 and 0.08 pF
at VDD/4 (ac run of cp alone with UP held on, tt), and C3 is smallest at
3VDD/4. The DN switch is a source follower there and lost little.

Both UP gates now pull low to up_low, a rail held near 0.6 V by a 24/1 lvt
nfet diode, so XM42 and XM43 run saturated and up_source holds still. The
switch drivers moved from the PFD into the pump beside the rail, and the PFD
sends its two pre-driver phases. A saturated pfet turns on near the bottom of
its gate swing, so both phases rise fast and fall slowly, and the UP pair makes
before it breaks. Faster ends of the UP and DN windows (XM19, XM22 and the DN
on-gate pull-down XM106) then brought the UP current window at ss_125C_1v71
from 248 to 224 ps. The slope is now 0.96 to 1.04 of Icp at every corner
(pump bench at commit 83680e3). Icp at code 32 falls from 377 to 339 uA
across the window at tt (402 to 390 uA before), because XM40 has less
headroom. The replica follows it, and the mismatch stays within 0.85%.

Attempts, in runs of the bench's deck at tt_025C_1v80 unless named:

1. lvt cascode between XM40 and the switches, 160/0.5 and 320/0.35 um, gate at
   VDD − 0.85 to VDD − 1.1 V: 0.78 or less at 3VDD/4, because the switches'
   own capacitance stayed on the node and XM40 lost headroom.
2. Off branch held exactly at vctrl by an ideal source, as a test only: 0.84,
   so the off-branch buffer is a small part of the loss.
3. UP gates at a 0.45 V source, as a test only: 1.01 and 1.03 at VDD/4 and
   3VDD/4.
4. Drivers in the pump with their old skews: the UP pair broke before it made
   at both edges, 1.12 to 1.19 at tt and ss.
5. Cross-coupled NOR drivers: too slow for the 200 ps window, 1.2 to 1.7.
6. lvt pfet clamp for up_low: 0.50 to 0.54 V at ss_125C_1v71 and 0.57 to
   0.62 V elsewhere, 0.91 at ss and 3VDD/4.
7. Faster reset NOR and reset driver, for on-time margin: the UP current
   window at ss_125C_1v71 fell from 248 to 239 ps, but the slope at
   ff_n40C_1v89 and VDD/4 rose to 1.105. Not kept.

3.14 Static phase error at the lowest trim codes
------------------------------------------------
The pump bench first measured its static phase error on code 32 alone. Taken
also on the lowest code the trim uses at each corner, the zero-charge offset
at VDD/4 was 54.9 ps on code 18 at tt_025C_1v80, against 19.3 ps on code 32
(pump bench, signoff sim, commit 9a9188b, schematic). Icp there is 215 uA, so
part of the offset did not follow the DAC.

The cause was traced in a copy of the bench's low-code deck at tt_025C_1v80,
vctrl at VDD/4 and zero offset, with a 0 V source between the pump and the
filter (schematic, commit a9dc2de). The table below gives the channel charge
of each output switch over one cycle.

====== ========= ========= ========= ================
Code   Icp (uA)  UP (fC)   DN (fC)   Net (fC)
====== ========= ========= ========= ================
18     207       45.0      54.2      −9.2 (−7.8 at the pin)
32     361       79.1      86.1      −7.0 (−6.5 at the pin)
====== ========= ========= ========= ================

Fitted as Icp times a window plus a fixed charge, UP gives 215 ps and
−0.9 fC, and DN gives 201 ps and +10.9 fC. The fixed part is in the DN
branch. It shows as a spike in XM44 as the DN window opens, 2.1 times Icp on
code 18 and 1.6 times on code 32, the same excess of about 0.22 mA in both.
As dn_off falls, the channel and overlap charge of XM45 pull dn_sink down.
XM41 is a current source, so XM44, then turning on, refills the node from
vctrl. The other candidates did not depend on the code. up_low moved between
0.586 and 0.616 V on both codes, off_branch stayed within 13 mV of vctrl,
dn_bias moved less than 1 mV, and no current flowed outside the windows.

XM44 and XM45 are now 8/0.15 um in 4 fingers, and the replica switch XM52
is 2/0.15 um so it stays one finger of XM44. The fixed DN charge falls to
4.3 fC. The results are given below for the pump bench by signoff sim at each
corner, schematic, commit a24fc9c, with the worst of the 20 mismatch samples
of each run. Each static phase error (SPE) pair is at VDD/4 and at 3VDD/4.

============= ==== ============== ============== ========= ======= ======== ======== ========
Corner        Low  SPE low code   SPE code 32    Slope     Spur    On-time  Mismatch Samples
              code (ps)           (ps)           error (%) (dBc)   (ps)     (%)      (ps)
============= ==== ============== ============== ========= ======= ======== ======== ========
tt_025C_1v80  18   13.6, −4.6     4.4, −6.4      5.9       −69.0   178      0.58     23.0
ss_125C_1v71  19   7.9, −7.7      −0.2, −6.8     4.2       −66.7   224      0.87     29.3
ff_n40C_1v89  16   7.4, −11.9     −4.3, −13.9    6.2       −69.2   143      0.33     27.9
============= ==== ============== ============== ========= ======= ======== ======== ========

pfd_range is 0 at every corner. The spur at tt_025C_1v80 rose from −76.8 to
−69.0 dBc (ripple at VDD/4 from 153 to 374 uV), still inside the limit.

Attempts, net channel charge on codes 18 and 32 in the traced deck:

1. XM44 and XM45 at 8/0.15 um: −2.8 and −0.7 fC.
2. dn_on pull-up XM107 at 8 um instead of 17 um, for a later DN start:
   −3.5 and +1.0 fC. With attempt 1 it gave +1.2 and +5.4 fC, an
   overcorrection on code 32. Not kept.
3. Attempt 1 with XM52 halved to match: −3.0 and −1.4 fC. Kept.

4. Dividers
===========

4.1 CML divide-by-2 that would not toggle
-----------------------------------------
With the clock pair at the buffer's common mode (VDD − 0.25 V) the off clock
switch still carried about 30% of the tail. The clock is now AC-coupled through
290 fF and re-biased to 0.69 VDD, and the devices were widened.

4.2 Inline comments
-------------------
ngspice rejected ``*`` as an inline comment on a device line. Device comments
use ``$``.

4.3 Modulus gate losing its contest
-----------------------------------
A series mc switch degenerated the Q2 device, so the divide-by-3 branch carried
250 uA against 217 uA and lost. A separate branch with its own tail fixed the
contest, but switching that tail on was too slow, so the tail now runs
continuously and mc only steers it.

4.4 Counters too slow at the slow corner
----------------------------------------
A flop clock-to-output of 200 ps, five logic levels and a load node that took
250 ps to rise limited the counters at ss_125C_1v71. The last NAND of the
next-state logic was merged into each flop's first stage, nfets moved to lvt
and the load was registered and buffered. On a pulse clock they now reach
2.6 GHz at ss, against the 2.42 GHz the prescaler gives at a 4.84 GHz input.

4.5 Clock-gate latch and swallow counter
----------------------------------------
The enable latch of the clock gate had inverted feedback, and was corrected.
The swallow counter stepped 2, 0, 3 at 2.42 GHz because its hold gate was too
slow; the load and modulus state now go straight into NAND3 and NAND4 gates.

4.6 Counter clock moving with the divide-by-3 cycles
----------------------------------------------------
An AC-coupled converter for the counter clock let its bias wander with the
divide-by-3 duty cycle, moving the clock edges by up to 0.9 input periods. It
was replaced by a DC-coupled differential pair and two inverters.

4.7 Window reset race
---------------------
The synchronised reset is launched on the free-running clock and taken on the
gated clock. This gave one extra count at typical. Two slow inverters fixed the
typical and fast corners, but at ss_125C_1v71 every window now counts one edge
short, so the latency still depends on the corner.

The race moves only the first count after a reset, never the ratio. In the
counters bench at ss_125C_1v71 (commit 71d13d8, schematic) all six windows read
a residue one above the expected value, and the window of 30 edges at
P = 15 held a single fb edge, so the bench found no whole period at N = 32 and
stopped without a figure. The count of 31 in the in-lock runs has another
cause (4.8). The new design of 4.11 takes the reset on the gated clock and
closes this note.

4.8 Modulus control too late
----------------------------
Q1 to the counter clock takes 171 ps and the clock to mc 66 to 114 ps, which
exceeds two input periods less the modulus branch's settling time at 4.84 GHz.
Attempts, divider bench:

1. mc flop on the gated clock: 14 ps of margin on the falling edge, N − 1 at
   4.4 GHz at typical.
2. mc retimed on the free-running clock (the design as built): exact to
   4.4 GHz at typical (−45 ps margin), 5.4 GHz at fast, 3.6 GHz at slow.
3. counter clock taken from the master latch, 100 ps earlier: spurious mc
   pulses in the divide-by-3 cycles. Not kept.

The fix still needed is to retime mc inside the prescaler on one of its own
clock phases, so that the counters have a whole output cycle.

The wrong count at the slow corner was traced on the divider bench deck at
4.0 GHz, ss_125C_1v71 (commit 71d13d8, schematic). Q1 to the counter clock takes
196 ps there, and the counter clock to mc 88 ps for a rising and 150 ps for a
falling edge. The rising mc edge therefore reaches the prescaler 284 ps after
Q1 rises, only 37 ps before the first latch opens its track phase at 321 ps.
The modulus branch is only partly steered by then, so that cycle lasts 2.08
input periods instead of 3. The falling edge arrives 359 ps into a later cycle,
39 ps after the opening, and that cycle stays at 2.02. One divide-by-3 cycle is
lost in every fb period, so N = 31 gives 30 cycles and N = 32 gives 31. This is
the count of 31 seen in the loop bench's in-lock runs (5.4). The new design
(4.11) closes this note.

4.9 Divide-by-4 speed and duty
------------------------------
The CMOS first stage stopped above 4.4 GHz at typical and at 4.0 GHz at the
slow corner. The limit was the CML-to-CMOS buffer ahead of it, whose output
reached only 0.92 V at 4.84 GHz at typical and 1.33 V of 1.71 V at 4.0 GHz at
ss_125C_1v71 (div4 bench at commit 71d13d8, schematic). Moving the toggle
stages to lvt nfets therefore did not raise the speed. The first divide-by-2
is now a CML latch pair ahead of the buffer, so the buffer and the CMOS
divide-by-2 run at 2 GHz.

The short half-period of 403 ps at typical came from the last toggle's unequal
rise and fall paths and from the output gate and driver. Balancing the gate
made it worse (432 to 403 ps). The last divide-by-2 now drives two inverter
chains from its complementary outputs, tied by weak cross-coupled inverters,
and the enable holds the toggle low instead of gating clk_out.

The steps below failed on the way, in schematic runs of the chain:

1. A NOR on the toggle's D input put a third gate in the toggle loop, which
   then divided by 6 at 4.84 GHz at ss_125C_1v71. The enable gate now takes
   the place of the master's inverter.
2. With the enable pfet of that gate as wide as the data pfet, a falling
   enable drove mb harder, so the last pulse before the hold ended 15 ps early
   (482 ps at typical, div4 bench at commit 9ac4c44). A 0.42 um enable pfet
   leaves about 5 ps.
3. Converter input inverters of 1/0.5 um, tried for power, left the buffer
   output at 1.39 V at 4.84 GHz at typical, and the toggle stopped.
4. At ss, 125 °C with low resistors the CML latch pair (4 um cross pair,
   1.75 kohm loads) never left its balanced operating point, because its hold
   gain was too low to grow the start-up imbalance. The cross pair is 5 um and
   the loads 1.9 kohm.
5. At ss, −40 °C and 1.71 V, with the bias at 12.7 uA, the converter's input
   inverters sat near threshold at their trip point, and the stage after them
   reached 1.07 V. The converter output stuck, or at 4.84 GHz had a 30% duty
   that the clock buffer could not pass. Both stages are now lvt.
6. At that crossing the enable synchroniser with 0.42 um pass gates held en2
   low at 4.84 GHz while its clock swung fully. Its pass gates are 0.7 um.

The chain now divides exactly to 6.0, 5.4 and 6.0 GHz at tt, ss and ff, and
the shortest clk_out pulse over the enable sweep is 490.4, 494.1 and 479.0 ps
(div4 bench at commit d1accbb, schematic). The same bench deck, run outside
the sign-off configuration with the bias current of the support blocks'
sheet at each crossing, gives the figures below.

============================= ========= ============ ============ ==========
Crossing                      Bias (uA) fmax (GHz)   Pulse (ps)   Power (mW)
============================= ========= ============ ============ ==========
ss, −40 °C, 1.71 V            12.67     4.84         492.8        2.01
ff, 125 °C, 1.71 V            35.96     6.0          487.6        3.10
ss, 125 °C, R and C low       38.15     5.4          493.6        2.92
ff, −40 °C, R and C high      12.74     6.0          478.6        2.80
============================= ========= ============ ============ ==========

4.10 clk_out pulse before the first enable
------------------------------------------
The enable synchroniser has no reset, so its state at the operating point is
arbitrary. At ss_125C_1v71 it came up enabled, and clk_out gave one whole pulse
of 475 ps at 1.7 ns, while the enable had been low from the start, before two
falling clock edges flushed the synchroniser (div4 bench at commit d1accbb,
schematic). A 12 ns run of the whole top at tt_025C_1v80, on the loop bench's
transistor deck with the PFD off, did the same at 1.4 ns with div_en low. After
div_en rose at 4 ns that run gave four oscillator cycles for every clk_out
period and high pulses of 501.5 to 503.7 ps. A clear that acts when the enable
falls would move en2 at any time and cut a high pulse short, so it was not
fitted. A power-on clear would need a port that the block does not have.

The block now has the port rst_n, the chip's power-on reset shared with the
logic. rst_n low forces both synchroniser flops clear through NAND gates in
the master and in the slave's keeper, and an lvt nfet of 0.7/0.15 um holds
the toggle's q low. The div4 bench's power-on case ramps the supply in 10 ns
with rst_n low and every stored node started at 1, and counts 0 pulses
before en rises at tt_025C_1v80, ss_125C_1v71 and ss_n40C_1v71, where the old
cell gave 2 (div4 bench, commit b429b69, schematic). The drain on q costs
about 2% of the top speed (5.3 GHz passes at ss_125C_1v71, 5.4 GHz before).

4.11 New divider design
-----------------------
The old divider launched mc on the counter clock and the first latch decided
on it less than one input period later, so no retiming of the counters could
meet 4.84 GHz at the slow corner (4.8). The new design retimes mc in three
stages, each on an edge that the prescaler's own state sets:

1. The counters hold mcq in a latch that is open while the counter clock is
   low, so mc is steady through every high phase.
2. A TSPC flop in the prescaler takes mc as the counter clock falls, from b1,
   one stage ahead of the counter clock driver.
3. A CML latch, open only while ckp and Q1 are both high, takes the flop at
   the end of the Q1-high state. The first latch decides half an input period
   later, on a value that no longer moves.

The flop output thus has one output cycle, less half an input period and the
converter delay, to reach the CML latch. The three stages delay both mc edges
by the same whole number of cycles, so N = 2P + S is unchanged. The retimed mc sits at
the top of the modulus branch, above Q2 and the clock switch, and Q2 comes from
a slave latch whose loads hang from a shared 0.6 kohm resistor, 0.25 V lower,
to leave it room at 1.71 V.

The window reset is now synchronised on the gated clock that the counters run
on, so the count latency no longer depends on the corner. fb rises on the
reload edge and falls when the count leaves 8, so at P = 15 it is high for 8
of the 15 counts. A program value below 9 gives a pulse of one count.

The table below gives the figures of the divider and counters benches
(signoff sim at each corner, commit a4693f6, schematic). The fb high time and
the powers are at 4.0 GHz, N = 32, from the divider bench.

=============================== ============ ============ ============
Figure                          tt_025C_1v80 ss_125C_1v71 ff_n40C_1v89
=============================== ============ ============ ============
Highest listed exact (GHz)      5.3          4.84         5.3
mc set-up at the flop (ps)      223          95           285
mc set-up at the CML latch (ps) 147          94           184
Residue and ratio errors        0, 0         0, 0         0, 0
fb high time (ns)               4.32         4.32         4.33
Prescaler power (mW)            6.66         6.12         6.91
Counters power (mW)             2.80         2.61         3.08
=============================== ============ ============ ============

A sweep from 3.0 to 6.0 GHz (make divider-sweep, same commit) found every
listed frequency exact up to 5.6, 4.84 and 6.0 GHz at tt, ss and ff. At
ss_125C_1v71 the divider misses from 5.0 GHz, so it has about 3% of headroom
above the row there.

The powers are above the budgets of 4.5 and 1.0 mW. The retiming latch and the
converter's doubled current add about 0.6 mW to the prescaler, and the
counters were not resized for power.

4.12 Level shift by source followers
------------------------------------
The first retiming latch was clocked by Q1 through nfet source followers and
drove the old modulus switch through two more. At ss_125C_1v71 the followers
dropped about 0.8 V with body effect, so the latch and the modulus tail sat in
triode and the latch output swung 0.1 V (divider bench deck at 4.84 GHz,
schematic). The retimed mc now enters the modulus branch at the top and the
latch is clocked by ckp and Q1 directly (4.11).

4.13 Counter clock rising as Q1 falls
-------------------------------------
Swapping the converter inputs made the counter clock rise as Q1 falls, which
launched mc at the right edge but left the clock a low pulse of about 140 ps
at ss_125C_1v71 and 4.84 GHz. The clock gate passed it as a 0.5 V runt and the
program counter missed one count in each period (divider bench deck,
schematic). The counter clock keeps its polarity, and only the flop in the
prescaler works on the falling edge.

4.14 mc moving with the falling counter clock
---------------------------------------------
A flop on the falling counter clock in the counters took mcq, which moves
about 250 ps after the rising edge at ss_125C_1v71, as late as the falling edge
itself. A latch open while the clock is low now holds mcq through the high
phase (4.11). Clocking the prescaler's flop through two inverters on b1 cost
121 ps and left 11 ps of set-up at the CML latch, so the flop sits on b1 with
clocked devices of 1 to 2 um (divider bench deck at 4.84 GHz, ss_125C_1v71,
schematic).

4.15 Swallow decode and counter clock duty at the slow corner
-------------------------------------------------------------
At ss_125C_1v71 and 4.84 GHz the modulus flop took its input through the
swallow state, its complement, a NAND3 and a NAND2, about 380 ps after the
load edge, and lost the second divide-by-3 cycle at S = 2. It now takes four
NAND terms of loadb and the swallow bits directly. The converter's output
stayed low for only 110 ps at the gated clock there, because its stage 2 saw an
input that falls no lower than about 0.9 V. Its current was doubled to 0.4 mA
and its nfet narrowed to 2.2 um, which gives a low phase of 162 ps (divider
bench deck, schematic).

5. Benches
==========

5.1 Reference edge before the PFD enable
----------------------------------------
A reference edge just before the PFD was enabled read as a lone fb edge and
railed vctrl. The release was then placed half a reference period before the
first compared edge. With fb widened to about 4.4 ns by the new divider, that
instant falls on the fb edge, so the PFD is now enabled in the middle of a
time of at least 1 ns in which both of its inputs are low.

5.2 Stop-time check
-------------------
A check that every run reached its stop time failed a whole typical run,
because the deck writes the stop time to six digits. The check allows 100 ps.

5.3 Sign criterion of the in-lock runs
--------------------------------------
The first in-lock runs judged the sign of the pump's correction from zero
phase error. With a 20 ps threshold one cycle at −27 ps of remaining error was
judged wrong, and the threshold was raised to 50 ps after that run had been
seen. The first paused run (loop bench, tt_025C_1v80, schematic) showed that
such cycles come from the step measurement rather than the pump. vctrl carries
a ripple of about 33 mV at 8 GHz, twice the oscillator frequency, and the step
was the plain mean of the samples in a 0.5 ns window after the pulse less a
trend fitted to the samples of 1 ns before it. With the solver's uneven time
steps such means need not cancel the ripple. That estimate gave −2.9 mV and
−0.4 mV at +32 ps and +11 ps of lag, where time-weighted means over 1 ns
windows give +12.5 mV and +6.5 mV, in line with the larger lags.

The step is now taken from time-weighted 1 ns means, with the relaxation trend
fitted over the 3 ns before the pulse. The fixed threshold is gone. Each cycle
is judged against the static phase error of the split settling run at the same
corner (the mean phase error of its last 20 cycles), and every compared cycle
is judged. The run applies 150 ps either side of that value, so the smallest
distance of a compared cycle from it (split_sign_margin_ps) is 54 to 80 ps
(loop bench at 6dbce48 and fc591ab, schematic).

5.4 Count of 31 at the slow corner
----------------------------------
At ss_125C_1v71 the fb periods of the in-lock runs held 31 oscillator cycles
with P = 15 and S = 2 (24 wrong periods in the CI sign-off run, all 9 periods
of the single in-lock run at 3089698). The count was first put down to the
counters' window-reset race (4.7), which moves only the first count after a
reset. A trace of the divider at 4.0 GHz showed the true cause, a modulus
control that reaches the prescaler after its decision starts, so one
divide-by-3 cycle is lost in every period (4.8). With the new divider (4.11)
every fb period of the in-lock run holds 32 cycles at all three corners, and
split_count and lock_corners are met (loop bench at 6dbce48 and fc591ab,
schematic). Before the PFD's hold stage, split_sign was missed there as well
(2 cycles). With it, split_sign is met at every corner.

5.5 Lock shown by the settling run alone
----------------------------------------
At ss_125C_1v71 the settling run on the behavioural divider settled to 4.0 ps,
so lock_corners read as met there while the transistor divider counted wrong.
The loop bench now withholds lock_error_ps at a corner where the in-lock
transistor run does not show the right count and sign, because only the two
runs together show lock. The settling figure is still printed as
split_settle_lock_error_ps.

5.6 Logic-input loads with a floating supply
--------------------------------------------
The counters and divider benches defined their logic-input load inline with
``vdd`` as a node inside the subcircuit, which ngspice takes as a local node,
so the load's pfet had a floating supply and only its gate capacitance loaded
fb and the residue outputs. The load is now one file with its supplies as
ports, included by both benches. The counters bench still passes at
tt_025C_1v80 (0 residue and 0 ratio errors, schematic).

5.7 Loop bench past its time-out
--------------------------------
The split form took 1230 CPU s at tt_025C_1v80 (CI sign-off run of 60f1244).
On another machine of this kind, where every bench took twice the CPU, the
loop bench at ff_n40C_1v89 ran past its 45-minute time-out. Most of the time
went to two in-lock runs of about 118 ns, each started from time zero, a
separate 34 ns transistor prefix and the settling run at a 10 ps step (365 s).
The bench was changed as follows.

1. One in-lock run replaces the two. fb lags for five compared cycles, then
   the reference is stepped so that fb leads for five. The run is paused
   after the first fb pulse, which gives the fb timing and the divider
   model's latency and width, and the reference and the PFD enable are
   rewritten before it resumes, so no prefix run is needed.
2. The operating-point oscillator runs share one ngspice process.
3. The transients of the split form use KLU. The first 16 ns of the in-lock
   deck took 36.3 s against 57.9 s with the same fb edges, and 200 ns of the
   settling deck took 29.5 s against 35.2 s with per-cycle phase errors
   within 0.02 ps. The oscillator runs gave the same figures with KLU in
   32.3 s against 32.1 s, so they keep the default solver. KLU stopped the
   full form's 34 ns prefix at typical with an overflow in the window
   monitor's resistor model, and that run passes without it, so the full
   form keeps the default solver too.
4. The settling run uses a 20 ps step. A 50 ps step moved the per-cycle phase
   error by up to 15.4 ps and the lock error from 0.78 to 9.47 ps, while 20 ps
   moved them by up to 2.9 ps (lock error 1.68 ps) at 54% of the CPU.

Items 3 and 4 were measured on the typical decks, schematic. With the model
agreement added, the bench took 466, 404 and 438 CPU s at tt_025C_1v80,
ss_125C_1v71 and ff_n40C_1v89 (signoff sim at f27b59f to 3089698). With the
divider, pump and PFD merged since, the in-lock run takes 347 CPU s at typical
against 253 s for about the same 96 ns, and the bench takes 593, 519 and
513 CPU s (6dbce48 and fc591ab), against the aim of about 420 s. At 71d2254
it took 613, 550 and 574 CPU s at the three corners. The longest wall time
measured was 613 s, at tt_025C_1v80, and the time-out is 45 minutes.

5.8 clk_out half-period under 450 ps in the loop
------------------------------------------------
With the first divide-by-4, the in-lock run counted four oscillator cycles in
every clk_out period at tt_025C_1v80 and ff_n40C_1v89, but the low half of
each period was about 400 ps and the high half 600 ps, so 90 pulses of the run
fell under 450 ps (loop bench at 6b58f9a, schematic). This is the duty
distortion of 4.9. With the divide-by-4 that holds its last divide-by-2 on
the enable, the row clk_out reads 0 at all three corners (loop bench at
6dbce48 and fc591ab, schematic).

5.9 Model agreement at the slow corner
--------------------------------------
At ss_125C_1v71 the phase-domain model, fed the parameters measured at that
corner, pulled in faster than the settling run. The largest difference was
179 ps at cycle 10, 35.8% of the step against the 20% limit (loop bench at
fc591ab, schematic). At tt_025C_1v80 and ff_n40C_1v89 it was 13.9% and 13.1%
(6dbce48). The model started from the phase step alone, while the settling
run starts with vctrl away from its lock voltage, so the oscillator runs off
frequency until the pump has moved vctrl.

The model now also takes the run's frequency error at the first compared
edge, which enters the sampled loop as a phase ramp of −T²Δf/N a cycle. The
bench takes it as vctrl just before that edge, less the run's own lock
voltage, times the model's Kvco at the lock point. The model then starts from
the same filter state as the run and must move the same charge. The fb period
before the release gives the frequency of the behavioural oscillator
directly and is printed beside it. The two differ because the model's Kvco is
above the slope of the fitted tuning curve. At ss_125C_1v71 vctrl starts
33 mV below the lock voltage, not the 18.5 mV that the preset code implies.

The table below gives the figures of the loop bench at 71d2254 (signoff sim
at each corner, schematic). The row is met at every corner.

=================================== ============ ============ ============
Figure                              tt_025C_1v80 ss_125C_1v71 ff_n40C_1v89
=================================== ============ ============ ============
Start error, vctrl times Kvco (MHz) +1.89        −8.38        +6.03
Start error, fb period (MHz)        +1.44        −7.00        +5.69
Model Kvco at lock (MHz/V)          219.5        252.4        234.1
Largest difference (ps)             88.3         85.0         91.2
Model agreement (% of the step)     17.7         17.0         18.2
=================================== ============ ============ ============

With the start taken from the fb period instead, the ss_125C_1v71 figure is
20.3%, from the same run's settling errors with the model recomputed at that
corner. The model still pulls in faster at every corner, with its largest
difference at cycles 7 to 10. Its Kvco at the lock point is above the gain
over the lock preset ±2 codes that sets the pump code (189 to 227 MHz/V), which
can account for part of this. That has not been tested.

5.10 Whole loop on transistors against the split form (open)
------------------------------------------------------------
``make lock-whole`` ran the whole loop on transistors through 1 us of
settling at tt_025C_1v80 (commit 5564fb6, schematic, before the pump changes
of notes 3.14 and 7.3). The run finished, but the bench then stopped while
printing, because the full form handed its per-cycle error array to the
figure printer. The figures were taken from the run's own waveform with the
bench's functions, and the full form now drops the array before printing.

The whole loop locked, with 10.5 ps of peak error and −9.3 ps of static error
over the last 20 cycles and 22.0 mW. It pulled in faster than the split
settling run of the same commit. It crossed zero at cycle 9 against 13 and
undershot to −202 ps against −92 ps, and the largest difference was 135 ps
at cycle 13, 27% of the 500 ps step. The cause is not traced yet. The
behavioural oscillator of the split form takes its tuning curve from runs
read 5 ns after a kick (1.7), which read the frequency about 13 MHz low, and
the transistor loop starts from the real oscillator at the preset voltage.
Both move the start frequency error, and 5.9 shows how strongly that error
shapes the first cycles.

5.11 Logic in the settling run (open)
-------------------------------------
The logic's d_cosim build was placed in the settling run, clocked on the
inverted reference, with pfd_en, preset_en and div_en from its outputs
through the bench's 1 kohm and lock persistence cut to 16 cycles. Every loop
row held at every corner, and lock rose 17 cycles after the release, one
cycle after the persistence, as it must when no phase error reaches half a
period. The logic needs 9 reference edges from reset to pfd_en and moves it
on a clock edge, so the release moved about 30 ns later and no longer fell
where both PFD inputs are low. The initial phase error became 520 to 522 ps
against 498 to 501 ps, and the settling run's CPU grew by 14 to 22% (loop
bench at every corner, schematic, a tree not committed). The change was not
kept. The settling run must first place its release from the logic's own
cycle count, and the codes must come from the logic too.

6. Logic
========

The failures below were met in RTL simulation with Verilator, in the logic
bench around its plant model.

6.1 Gain windows in the opposite order
--------------------------------------
The first logic bench run on the synthetic typical table stopped at the first
gain window of every case, because the Python rule counted the high preset
before the low one while the RTL counts the low one first. The rule now
counts the low window first, and the bench replays the logic's counts into the
rule in order, so any other difference in the window sequence shows the same
way.

6.2 Combinational loop through the gain span
--------------------------------------------
Verilator reported the preset output as a combinational loop, because the gain
module took its lock preset from the preset output, which the sequencer drives
from the gain module's own trial code during the gain windows. The span is now
taken from the stored lock preset.

6.3 Lock one edge frame late
----------------------------
With edge frames started at the release, lock came 513 cycles after it in
every case. The counters leave reset with the loop, so the first fb edge
reaches the logic about four cycles later and the first frame held 252 to 254
edges. Frames now start on the first fb edge, and lock follows the release
after 261 cycles, 264 since the pipeline of section 12 (logic bench,
signoff sim at tt_025C_1v80, RTL around the plant model).

6.4 Loss latched during a large phase step
------------------------------------------
A case with a phase step of 0.7 periods at the release ended in a latched loss
before lock, from more than 16 hits in a window. Hits now count against lock
only once it is set. The same case at 0.55 periods still ends in a loss,
because the plant's pump moves vctrl about 66 mV a cycle at that error while
the band tunes the phase by at most 1.4% a cycle, so vctrl leaves the window
for about 40 cycles. That was the specified response then, and the case
ended in a latched loss.

A window exit is now a warning and latches nothing, so the same case ends in
a warning and a lock, and its expected outcome was changed with it.

7. Loop model
=============

7.1 Oscillator gain read high during start-up
---------------------------------------------
The first lock-point run stepped vctrl once, from 30 mV below the lock
voltage to 30 mV above it, and took the gain from the two windows. The tank
was still settling from its start-up kick, a few MHz over 10 ns, so band 7 at
0.863 V read 357 MHz/V where the oscillator points 60 mV apart give about
229 MHz/V, and the bandwidth read 4.5 to 4.9 MHz (model bench,
tt_025C_1v80, schematic). A low, high, low sequence with the outer windows
averaged gave 244 MHz/V. The run now takes five windows and fits the step
together with a level, slope and curvature, which gives 232 MHz/V.

7.2 Pump current read high
--------------------------
The first DC runs of the pump held one output switch on at a time. With DN
alone the off branch runs away, the replica servo pushes DN a third above UP,
and the mean read 294 uA at code 20 where UP and DN both on give 248 uA
(tt_025C_1v80, schematic). With the pump's slope from the pump bench's scan
(1.03 to 1.11 of Icp at the zero-charge offset), that put the worst crossover
at 4.15 MHz. Icp is now taken with both switches on, as the pump bench does,
which is how they conduct during the on-time in lock.

7.3 Pump trim clamped at the fast corner
----------------------------------------
With the oscillator points taken from the settled band sweeps, the gain at
lock reaches 286 MHz/V at ff_n40C_1v89, above the 250 MHz/V that the pump
codes 18 to 61 were planned for. Six of the eight targets of the model bench
took code 18 there, the lowest code the logic then allowed. The worst
crossover was 3.5985 MHz against the 3.6 MHz limit with the pump of commit
8be73d5, 3.52 MHz with the pump of commit 33d1e6a and 3.32 MHz on commit
5564fb6 (model bench, ff_n40C_1v89, model with schematic parameters). The
model case with a pump slope of 1.1 reached 3.621 MHz on code 18 and was a
listed miss.

Without a floor, the trim asks for codes 16 to 20 on the ff_n40C_1v89 tuning
table. In the trim cases it asks for code 15 at 300 MHz/V and 1.89 V, the
highest gain swept, and 16 or more elsewhere. A floor a few codes lower was
tried first, and the pump could not hold its static phase error there. At
ff_n40C_1v89 and VDD/4 the zero-charge offset is 35 ps at code 16 and 60, 62,
67 and 71 ps at codes 15, 14, 13 and 12 (runs of the pump bench's slope deck,
schematic, with the floor at 12). The floor is therefore code 16 (ICP_MIN),
and the trim case at 300 MHz/V and 1.89 V takes it at 3.30 MHz, inside the
2.7 to 3.3 MHz budget.

The table below gives the model bench at each corner with the new floor
(commit 9a9188b, model with schematic parameters).

============================= ============== ============== ==============
Figure                        tt_025C_1v80   ss_125C_1v71   ff_n40C_1v89
============================= ============== ============== ==============
Pump codes in use             18 to 21       19 to 24       16 to 20
Bandwidth (MHz)               2.87 to 3.11   2.85 to 3.07   2.96 to 3.17
Phase margin, worst (deg)     61.8           61.3           60.9
============================= ============== ============== ==============

The model case with a pump slope of 1.1 now gives 3.51 MHz at ff_n40C_1v89
on codes 16 to 20 (pytest on commit 9a9188b) and is met.

The pump bench now also takes the charge slope and the zero-charge offset at
the lowest code the trim uses at its corner, at VDD/4 and 3VDD/4, and its
slope and static phase error rows read the worse of that code and code 32.
The table below gives the figures at the low code (pump bench, signoff sim
at each corner, commit 9a9188b, schematic).

============================= ============== ============== ==============
Figure at the low code        tt_025C_1v80   ss_125C_1v71   ff_n40C_1v89
============================= ============== ============== ==============
Code                          18             19             16
Icp at VDD/4 (uA)             215            181            244
Slope at VDD/4, 3VDD/4        1.09, 1.03     1.04, 1.03     1.07, 1.01
Static phase error (ps)       54.9           35.0           35.1
Same at code 32 (ps)          19.3           16.0           9.9
============================= ============== ============== ==============

The static phase error at VDD/4 on code 18 misses the 50 ps limit at
tt_025C_1v80. That code was in use there before the floor moved, so the miss
is the pump's and is not caused by the lower floor. It stays open, with the
pump circuit unchanged. With the floor at 16, a run of the pump bench at
tt_025C_1v80 on code 16 gave 60.1 ps and a slope of 1.12 at VDD/4 (signoff
sim, schematic, before commit 9a9188b). In the trim cases at 1.80 V, code 16
is reached from 286 MHz/V up, and the typical tuning table locks its targets
at 278 MHz/V at most.

7.4 Oscillator points that depend on the point before (open)
------------------------------------------------------------
The model bench measures its oscillator points in rounds, each round in one
ngspice process, and each point 12 ns after its band is switched. That is
about 1.3 time constants of the core's tail and ib nodes (about 9 ns), so a
point's frequency keeps part of the previous point's state. Measured in
another order, the same point moved by up to 250 ppm (247, 235 and 241 ppm at
tt, ss and ff, model bench with the rounds merged, schematic). One count of
the 512-cycle gain window is about 130 ppm, so the gain reading can move by
two counts, and a pump code that sits near a rounding boundary flips by one
(21 to 22 at tt for N = 31, 24 to 23 at ss and 17 to 18 at ff for N = 32).
The worst crossover at tt moved from 2.87 to 3.12 MHz with such a flip, and
every bandwidth stayed inside 2.4 to 3.6 MHz either way. The rounds were therefore left as they are,
and the figures are repeatable only for the present order of points. Starting
every band from one settled state, as the oscillator bench does, is the fix.
It is not built yet.

8. Oscillator core layout
=========================

8.1 Shared guard rings
----------------------
The kit generators' guard rings, stacked edge to edge, broke the local
interconnect, contact and ct.1_b rules. The rings now stand 0.6 um apart with
their met1 sides bridged.

8.2 vdd rail beside the pfet gate crossing
------------------------------------------
The vdd rail sat 0.12 um from the pfet gate crossing and failed m2.2. The rail
was moved above the ring vias.

8.3 Minimum areas
-----------------
Unused inverter gate pads failed the met1 area rule, and lone via stacks the
met3 area rule. Both are drawn larger.

8.4 Tail in two nets
--------------------
The two halves of the tail were not joined, so LVS found two tail nets. They
are joined in met4.

8.5 Bank too low after extraction
---------------------------------
Each tank node carries about 231 fF of wiring (42 fF tp to tn, 82 to 84 fF to
vdd, 35 fF to vss). With the schematic's 0.46 pF Cfix, the extracted core at
tt_025C_1v80 reached only 3.341 to 4.025 GHz, under the 4.03 GHz limit. Cfix
was cut to 0.31 pF (two 15 by 4.92 um halves), which centres the extracted
bank between the slow top and the fast bottom. The schematic alone now misses
bank_low at ff_n40C_1v89 (3.906 GHz), so every loop figure comes from the
extracted core.

8.6 Bench time-out on the per-finger extraction
-----------------------------------------------
Magic writes every finger as its own transistor (691 of them), and the vco
bench timed out at 15 minutes at ss_125C_1v71 and ff_n40C_1v89. The
extraction now goes through tools/merge_fingers.py, which folds parallel
fingers into one instance and keeps every extracted capacitor. signoff
matches that netlist against the schematic. The core bench takes 23 s at
tt_025C_1v80 on it.

9. Oscillator noise
===================

9.1 Kick phases in eight clusters
---------------------------------
The period estimate from the coarse run reads slow by (omega h)^2/12, about
0.07%, from trapezoidal dispersion. That turned the golden-ratio phase step
into 5/8, and the 44 kicks landed on eight phases. The phases are now
stratified and scrambled for each node, with the period corrected for the
dispersion.

9.2 Slow phase tails after each kick
------------------------------------
After a kick the phase settles in about 0.5 ns and then drifts for 2 to 40 ns
as the bank and bias nodes recover, longer than the spacing of 44 kicks
allows. The kicks are read 1.4 to 2.4 ns after each one, and a separate run
with a DC current into both tank nodes gives the settled common-mode
sensitivity that carries the noise near DC.

9.3 Initial condition on the bias node
--------------------------------------
An .ic on ib_core did not shorten the settling, because the slow nodes are
the bank nodes inside vco_core. The kicked copy is compared with an untouched
copy in the same run, so the drift cancels.

9.4 PFD stage solved by stepping
--------------------------------
One PFD stage held at its crossing fell back on gmin and source stepping for
its operating point, 40 s a solve. Starting the solve from the transient's
levels cut it to 1.5 s.

9.5 Counters with the gated clock at mid-swing
----------------------------------------------
With the counters' gated clock held at mid-swing, no operating point was
found in minutes by Newton, gmin or source stepping, a shunt resistance or a
DC sweep. Those stages now run with only the counters' own instances on the
clock and fb nets, and every other net of theirs tied to ground.

9.6 Node noise not rolled off
-----------------------------
Some stage outputs (up_on among them) still fell only as about 1/f at
100 GHz, so their integrated noise grew with the analysis band. Each node's
noise is now weighted by the averaging of its own edge,
1/(1 + (pi f t_edge)^2).

9.7 Pump flicker scaled by the duty
-----------------------------------
Scaling all of the pump's on-state noise by its duty counted its slow noise
36 times too high. The gated spectrum, summed over the harmonics of the
reference, now keeps the duty for white noise and its square for the slow
part.

9.8 Jitter with the oscillator source missing
---------------------------------------------
Before the oscillator source was in the project, the model bench exited with
an error at the slow corner, and signoff reported every row there as
unmeasured. The source is now in place, and a missing module still ends the
bench with that error rather than a partial jitter figure.

10. Bring-up code
=================

The failure below was met in the ctypes cases of the bring-up code against the
model's registers, with the sequence given its duration by the test plant.

10.1 Relock taken from the previous lock
----------------------------------------
A relock returned at once with success, because the code read STATUS before
its first wait and a CTRL write reaches STATUS two reference cycles later, so
the old lock was read as the new one. Every poll now waits 1 µs before it
reads. With the read first, 21 of the 75 cases fail.

11. Range crossings
===================

The failures below were met by ``make crossings``, which runs the block and
loop benches at four crossings of the specification's ranges (the range
crossings sheet). Block benches there take the bias cell's own current at the
crossing, 12.7 uA cold and 36 to 38 uA hot.

These runs came before the range corners. The misses marked open below were
closed by the changes of section 13: at the range corners and at the two
remaining crossings the divider reaches 4.84 GHz, the counters count, the
pump holds its static phase error, and the in-lock run at ff_n40C_1v89 with
R and C high runs to its end with 5.6 ps of lock error (CI run of commit
5a5af4b and make crossings on its cells and benches). Why that run had not
found its operating point before was not traced.

11.1 Divider bench stopped without a counter clock
--------------------------------------------------
Where the prescaler gave the counters no clock, the divider bench found no mc
edge to time and stopped with an error, so divider_fmax was not printed. The
bench now prints the highest exactly divided frequency and leaves the mc
margin unmeasured, so the margin row fails as unmeasured.

11.2 Prescaler output stage on the cold bias
--------------------------------------------
At ss, −40 °C, 1.71 V with R and C high the prescaler's tails carry about
0.25 mA on the bias cell's 12.67 uA, and the chain gave no counter clock even
at 4.0 GHz, so the loop bench there saw no fb pulse. The output stage's pfet
mirror diode needed 1.14 V of gate drive at that crossing, which left the
input pair in triode with about 0.1 V across it. cout then rose no higher
than 1.10 V, and stage 2, which trips near 1.1 V, never switched. A 30/0.5 um
output stage tail, tried first, stopped all three sign-off corners at
4.0 GHz and was not kept. The mirror is now lvt (16/0.35 um diode, 10/0.35 um
output) and stage 2 an lvt 6/0.35 um pfet over a 3/0.15 um nfet, so cout
swings 0.35 to 1.60 V and the counter clock runs. The loop now locks at that
crossing with 9.81 ps of lock error (make crossings, commit 3e89f52,
extracted core). The sizes have little room, because the neighbouring ones
tried lose the division at ss_125C_1v71 (range crossings sheet, section 8.1),
and the sign-off mc margin at ss_125C_1v71 fell from 94 to 58.1 ps against
the 50 ps row. At ss, −40 °C the chain still stops short of 4.84 GHz past the
prescaler's output, and at ff, −40 °C with R and C high the loop bench's
in-lock run no longer finds its operating point (open).

11.3 Prescaler in the divider bench when hot (open)
---------------------------------------------------
At ff, 125 °C and at ss, 125 °C with low resistors the bench's 0.3 V tank
drive gives a prescaler clock of 0.55 to 0.67 V differential, and the first
latch pair swings less than 0.2 V, so the chain does not divide exactly even
at 4.0 GHz. The same happens at 20 uA, so the bias is not the cause. Cross
pairs of 8 um in place of 6 um had no effect. The loop locks at both
crossings with exact counts, where the tank swings 2.6 to 2.7 V.

11.4 Counters and pump on the cold crossing (open)
--------------------------------------------------
At ss, −40 °C the counters hold mc high one cycle short in two fb periods at
the 2.42 GHz clock (counters_ratio 2), with or without the bias cell's
current. The pump's Icp at code 32 falls from 181 uA at VDD/4 to 112 uA at
3VDD/4 on the 12.67 uA bias, so pump_slope reaches 64.8% and the static
phase error 58.97 ps. At ff, 125 °C pump_slope is 15.7%. The cold misses
follow the bias: a CML stage's swing scales as I x R, and with a
beta-multiplier bias I x R follows 1/(mobility x R), lowest when cold with
high resistors.

12. Logic timing in the flow
============================

The failures below were met in the stock OpenROAD flow on sky130hd, timed at
its slow (ss_100C_1v60) and fast (ff_n40C_1v95) Liberty corners with a 5%
derate and ref_clk at 8 ns.

12.1 Arithmetic in one cycle
----------------------------
The first routed run missed setup by 7.662 ns at the slow corner and 1.844 ns
at the fast one (flow bench, commit eae79b1). The window count decoded the fb
step, summed the edges and formed edges x P + P − residue in one cycle, the
gain trim took the count difference into each division step, and the hit
count compared its 17-bit total straight into the sequencer from hit_up,
hit_dn and in_window, which arrive up to 3 ns after the falling edge. Prefix
adders and a lower utilisation gained only 0.65 ns. The lock inputs are now
registered where they enter, the count runs in three stages, the gain
difference is registered and each division step is one subtraction, and the
lock detector's limits and frame totals are registered. A calibration now
takes 41 more reference cycles and lock 3 more, which the package's cycle
counts carry to the model and the bring-up code.

12.2 Register read-back through the gain span
---------------------------------------------
With the pipeline in place the slow corner still missed by 0.235 ns (flow
bench, commit 9ef9199), because the lock preset fed the gain span's add and
compare, then the preset multiplexer, then reg_rdata. The span ends are now
registered. The lock preset settles at least a cycle before the gain step,
so no cycle count changed.

12.3 Time-out product and gain span product
-------------------------------------------
The lock time-out in cycles was LOCK_CFG's microseconds times 125, about
7 ns at the slow corner, and the gain span's difference and its constant
product shared one cycle (1.22 ns short before routing). The time-out now
comes from a registered table of 16 entries, and the span is registered in
the low window and its product in the high window. The routed logic then met
setup with 0.066 ns at the slow corner and 1.106 ns at the fast one (flow
bench, commit 7c94e0c).

13. Range corners
=================

The failures below were met at the two range corners, ss_n40C_1v71 with R
and C high and ff_125C_1v71 with R and C low, and at the sign-off corners
after the changes made for them. Every block bench there takes its ib
currents from the bias cell at the corner.

13.1 CML stages on the beta multiplier's current
------------------------------------------------
The CML tails mirrored the beta multiplier's output, which follows
1/(mobility x R²) and runs from 12.7 to 38 uA over the range, so a latch's
swing I x R was lowest when cold with high resistors. The prescaler, both
buffers and the CML divide-by-2 now take their tails from a replica that
holds VDD/2 across a resistor of the latch loads' width (37.5 kohm, 24 uA at
typical, about 19 to 30 uA over the corners).

13.2 Divider bench drive below the chip's
-----------------------------------------
The divider bench drove the buffer from an ideal sine at 0.5·VDD, 0.3 V a
side, while the chip's tank sits near 1 V with a larger swing, so the bench
judged the prescaler on a drive it never gets. The bench now runs the
extracted core, the chip's coil cell and the buffer, fed from the bias cell.
The top band reaches only 4.1 to 4.4 GHz on the chip's coil, so each point
above the first runs on a copy of the coil scaled from the first run's
measured tank frequency, with Q kept, and lands about 1% above the point.

13.3 Prescaler at ss_125C_1v71 on the tank drive
------------------------------------------------
On the tank drive the prescaler at ss_125C_1v71 divided exactly only to
4.0 GHz. With the 45 kohm replica the mc margin was 12.8 ps. Cross pairs of
10 um, a larger output stage and a 37.5 kohm replica still read 33 in one
N = 31 period (mc margin 66.8 ps), and a 4 um stage-2 nfet on top of that
gave the counters a 152 ps clock low that they missed. An output-stage tail
of 40/0.5 um with a 32/20 um lvt mirror reached 4.84 GHz with 70.4 ps of mc
margin (divider bench, commit 04b7139, extracted core). At ff_125C_1v71 the
6 um cross pairs stopped dividing at 2 GHz, and 10 um holds there.

13.4 Divider bench schedule
---------------------------
The first counted fb edge comes 30 to 37 input cycles after release, not 42
as the bench assumed, so the swallow code moved 0.45 ns before a reload and
read 34 for N = 32 at ff_125C_1v71. The schedule now counts from the first
edge. A 5.0 GHz point ended in a time step too small at its stop, so each
record runs half a step past it.

13.5 Block noise operating point at ss_n40C_1v71
------------------------------------------------
The model bench's divider noise holds each stage at its crossing with a DC
servo. Past the prescaler the tank is static, where the prescaler's latches
balance, and under the sign-off command's ngspice settings (hsa
compatibility) the clock-gate stage's operating point fell back on a
transient operating point that ran for over 18 minutes. A latch state given
by .nodeset settles it in seconds.

13.6 Counters' modulus edge late when cold
------------------------------------------
At ss_n40C_1v71 mc rose one cycle late, so it was high for S − 1 cycles in
some fb periods (counters_ratio 2). The load signal came from load_stateb
through two inverters into about ten gate inputs and rose about 270 ps after
the gated clock edge, inside a low phase of about 163 ps, and the modulus
flop's 3 um output pfet drove mcq only to 1.34 V. Taking run from an
inverter on mcqb gave counters_ratio 1, a wider modulus flop alone still
missed, and taking the swallow load from load_state loaded the swallow bits
late. A second load flop now holds the complement of load, so load rises one
inverter after that flop's falling edge, and the modulus flop's output stage
is 6 um with 2 um evaluate nfets. counters_residue and counters_ratio are 0
at all five corners (counters bench, commit f30fb53, schematic).

13.7 Pump UP source in triode at the low supply cold
----------------------------------------------------
At ss_n40C_1v71 the UP switches' fixed 0.6 V gate left the UP source 53 to
104 mV of headroom against a 175 mV Vdsat, and Icp at code 32 fell from 181
to 112 uA across the window (static phase error 58.97 ps). The UP switches
are now lvt at 0.35 um, their gate level comes from an amplifier that holds a
replica of the UP source at a ladder tap 2.5/17 of VDD below VDD, and each
UP gate is driven through a pfet pass from a local inverter, since the old
nfet pull to the gate rail switched only once up was a threshold above it
(static phase error about 180 ps hot on the first try). Icp at code 32 is
now 295 uA across the window at that corner and the static phase error
40.4 ps (pump bench, commit 1ced92b, schematic pump).

13.8 Pump slope at 3VDD/4 (open)
--------------------------------
With the new UP drive the UP switches ran in triode at vctrl = 3VDD/4. A DN
lead pulls vctrl down by 20 to 45 mV inside one pulse across the 0.58 pF of
C3, the switch passes that dip to up_source, and up_source's capacitance then
discharges into vctrl, so the UP charge grew with the lead and the slope
there fell to 0.75 to 0.86. pump_slope missed at four corners (14.5 to
24.9%), three of which met it with the old pump. Each UP pulse also moves
up_low by 40 to 90 mV over the first scan cycles. Pass gates with other
driver and capacitor sizes (tt 19.2%, ff_125C_1v71 31.0%), a 4 pF window
capacitor (ff_125C_1v71 23.6%), the UP source at 2.5/17 of VDD below VDD
(tt 15.4%, ss_125C_1v71 22.0%), a gate amplifier four times stronger (more
power), wider switches alone (tt 27.5%) and stronger UP gate drive were
tried. 64/0.35 um switches with a gate amplifier output twice as strong, a
14 um UP gate pull-up and a 2.5 um up fall in the PFD give 10.99 / 10.81 /
13.96% at tt / ss / ff and 9.79 and 7.66% at the range corners (pump bench,
commit f7fecea, schematic), with the static phase error, spur, on-time and
mismatch rows met and Icp within 1.2% of the previous cell. The zero at
VDD/4 then sits at +13 ps with a ratio of 1.11 and the one at 3VDD/4 at
−28 ps with 0.90, so moving the UP window shifts both together. A scan lead
of four cycles in place of one gives 17.3 / 21.5 / 15.8%, so the figure also
depends on the state the scan starts from.

13.9 Fb flop's keeper in the block noise
----------------------------------------
At ss_n40C_1v71 the fb flop's keeper, driven from fbqb, makes the flop's DC
transfer hysteretic (fbq rises only below 0.535 V on b and falls only above
0.76 V), and the 0.824 V crossing lies inside that window, so the servo had
no stable point. Where a failed operating point fell back on a transient
operating point, ngspice ran to the 30-minute time-out. The stage now holds
fbqb high, its state while the edge passes, and the bench checks that state
in the transient. The estimate errs high (145 fs against 44 fs for this stage
at ss_125C_1v71). Every noise run turns the transient operating point off,
so a failed operating point ends the bench in seconds with its error.

13.10 Band search on the flat part of the varactor
--------------------------------------------------
The model bench's first run at ss_n40C_1v71 gave a crossover of 1.27 MHz
against the 2.4 MHz row. Cold on the slow corner the varactor flattens above
VDD/2 (band 7 gains 102 MHz from VDD/4 to VDD/2 and 8 MHz from VDD/2 to
3VDD/4), and the band search at preset code 7 (0.48 VDD) chose band 7 for
the lowest N = 31 target, which then locked at 0.918 V with 37 MHz/V while
the trim, measured across ±2 codes, asked only for code 61. The band search
now runs at code 5 (0.42 VDD), so that target takes band 8 at 0.58 V. The
crossover then lies between 2.45 and 3.13 MHz at the five corners (model
bench, CI run of commit 5a5af4b, extracted core).

13.11 Model agreement at ss_n40C_1v71
-------------------------------------
With the band search at code 5 the loop bench's 4.000 GHz lock at
ss_n40C_1v71 moved from band 10 at 0.85 V to band 11 at 0.62 V, where the
oscillator gains 321 MHz/V and the trim takes pump code 18. The split
settling run then pulled in slower than the model, by up to 23.1% of the
step, where it had agreed within 8.7%. The behavioural oscillator's cubic,
fitted over the window, gave 280 MHz/V at that lock point. With two points
at ±30 mV of the lock weighted in the fit the difference fell to 21.5%, and
with the pump of section 13.8 to 19.6% against the 20% row (loop bench, CI
run of commit 5a5af4b). The settling run ends on 31 ps of static phase error
at code 18, which the model leaves out and which alone is 6% of the step, so
the margin is thin.

13.12 Core bench without the bias cell
--------------------------------------
Once the oscillator benches took the core's current from the bias cell, the
drawn core's own configuration failed, because its netlist holds the core
alone and the core bench found no bias cell (CI run of commit c7765e8). The
configuration now includes the bias cell's schematic beside the coil and
buffer, and the benches look for a cell in the files the run's header
includes as well as in the netlist.

13.13 PFD stages' operating point with the wider UP switches
------------------------------------------------------------
With the 64 um UP switches and the stronger gate amplifier of section 13.8,
the model bench's PFD noise stages found no DC solution at ss_n40C_1v71 in
ngspice's hsa mode, and the bench stopped (CI run of commit c7765e8). The
old pump converged in the same deck, and nodesets on the amplifier's nodes
did not help. A 1 Tohm shunt on every node of the noise runs lets gmin
stepping through, at 1.7 pA and 0.13 fA/rtHz a node, and the jitter at
ss_125C_1v71 moved by less than 1 fs.

13.14 CI over its budget
------------------------
With the range configuration beside the sign-off one, the CI run of commit
c7765e8 took 2016 s of wall time and 214.8 CPU minutes, against 30 minutes
and 200. The filter resistor fault reran the whole model bench, jitter
included, at the three sign-off corners (21.8 CPU minutes, after the spec
runs). A filter bench now measures Icp a code times R2 over VDD against the
trim constant's ratio in seconds a corner, and the fault is caught there
(52.4% against the 20% row at tt). The next run took 1705 s and 179.1 CPU
minutes (CI run of commit 5a5af4b). Beside the other configuration the
benches ran at about twice their CPU time, so the vco, drift, pump and
power-up time-outs were raised to keep twice the longest wall time.

14. Temperature tracking
========================

14.1 Tail current and amplitude
-------------------------------
With the tail mirrored from the beta multiplier alone, the tank amplitude at
band 8 and 0.4167 VDD moved ±8.6% from −40 to 125 °C at tt (1.050 to
1.248 V at 1.71 V). Half of the diode current now comes from ib and half
through a poly resistor off vdd, so the rise of the first and the near-flat
second cancel, and the amplitude holds within ±1.0% at 1.71 V and ±1.1% at
1.89 V (vco bench points on the extracted core of commit 0df473d). The diode
is two fingers (64:1) and the tail gate is filtered by 50 kohm into 3.3 pF.
A run of the oscillator noise bench at ss_125C_1v71 on the schematic put
the 1/f³ corner at 1.8 MHz, from 66 MHz before. The filtered gate settles in
about 165 ns after the start-up kick, so the vco sweeps hold it at its
operating point and start the tail and ib nodes from two short runs. The
oscillator noise runs still start from the operating point (pending list,
osc_noise_start_state).

14.2 Tracking pair out of reach (open)
--------------------------------------
The lvt tracking pair (200/0.5 um a side, its channel on vtrack) gave a Kt
of 450 MHz/V at VDD/2 at tt, but its C-V step sits near 0.5 V, so above VDD/2
it nears full depletion. The drift at a fixed band and tap grew to 266 to
338 MHz with the pair in (it drifts with temperature too), calibrated at
1.71 V, −40 °C and run at 1.89 V, 125 °C or the reverse, and the pair could
not raise the frequency that far: the drift bench gave track_margin 0% at tt,
ss and ff and drift_reserve −113.7 / −188.3 / 228 mV (extracted core of
commit 0df473d). Five pairs were run on the schematic at tt:

=================================== ===================================================
Pair (a side)                       Result
=================================== ===================================================
lvt 100, 200 or 300 um              cold to hot unreachable, hot to cold −0.297 /
                                    −0.320 / −0.273 VDD
native 3.3 V 400/0.6 um             hot to cold unreachable, cold to hot +0.372 VDD
lvt on its own well, body on vtrack cold to hot unreachable, hot to cold −0.392 VDD
lvt 200 plus native 600 um          worst 0.249 VDD, band 8 at 3.81 GHz
lvt 100 plus native 600 um          worst 0.267 VDD, band 8 at 3.81 GHz
=================================== ===================================================

Only the lvt with native pairs reach both ways within 0.28 VDD. A sixth
design with a 1.25 nH coil, a 0.16 pF fixed capacitor, 154 tail fingers and
the lvt 100 plus native 600/0.6 pair met the bank and reached the worst drift
within 0.237 / 0.269 / 0.209 VDD of VDD/2 at tt / ss / ff (scratch runs on
the cells of commit 62ecae2, schematic).

The core of commit 6e18741 carries that pair drawn, both devices with the
gate on the tank and the channel on vtrack, so the native step sits above
the lvt one. Drawn, the native rows added 65 fF of wiring to each tank node
(0.33 pF against 0.27 pF), and the bank topped out at 3.93 GHz at tt. The
fixed capacitor was cut to 34 fF and the coil to 1.17 nH, after which the
bank was met but track_margin was 25.7% at ss. The worst case is calibrated
at 1.71 V, −40 °C and run at 1.89 V, 125 °C, where vtrack had to rise
0.297 VDD. A wider native pair adds Kt, but its own C-V step moves with
temperature as well, so 750 um a side raised the drift of that case from
340 to 369 MHz and gained only two points. With lvt 50 or 200 um a side
and the native at 750 um, track_margin at ss fell to 26.9 and 20.6%
(extracted netlist with the lvt widths edited, the second with a 1.05 nH
coil). The core therefore has the lvt 100/0.5 and native 750/0.6 um pairs,
a 1.09 nH coil with Q = 10 and 168 tail fingers (3.36 mA) for the swing.

The figures below come from the vco and drift benches on the extracted core
of commit 6e18741. The drift bench is not part of the range configuration.

================== ============ ============ ============ ============ ============
Row                tt_025C_1v80 ss_125C_1v71 ff_n40C_1v89 ss_n40C_1v71 ff_125C_1v71
================== ============ ============ ============ ============ ============
bank_low (GHz)     3.615        3.490        3.691        3.788        3.556
bank_high (GHz)    4.234        4.147        4.259        4.431        4.091
band_overlap (MHz) 81.9         75.3         90.5         25.1         85.4
drift_reserve (mV) 285          228          228
track_margin (%)   43.6         27.8         52.1
================== ============ ============ ============ ============ ============

At ss the track_margin row stays 2.2 points short, since the worst case
still needs 0.289 VDD. At tt the core draws 3.43 mA (6.17 mW) against
2.65 mA (4.78 mW) before, Kvco at VDD/2 on the middle band falls from 227 to
165 MHz/V and Kt rises from 454 to 803 MHz/V (vco bench at tt, extracted
core of commits 6e18741 and 30bd855). The core's own sign-off run on commit
6e18741 passes DRC, LVS and extraction, with core_band_overlap 75.2 MHz at
ss and an area of 13292 um² against 10424 um².

14.3 Bandwidth after a temperature swing (open)
-----------------------------------------------
The model holds vctrl at preset code 0 or 15 while the die moves to the
other end of the range, with the pump code as calibrated. At code 15
(3VDD/4) the main varactor is flat when cold (Kvco 4.7 to 13 MHz/V), the trim
clamps the pump at code 61, and the tracker's crossover, which grows as
1/Kvco, takes the margin. At code 0 the crossover leaves the limits the other
way (2.29 MHz hot at tt, 3.70 MHz cold at ss). The worst figures are 0.67 /
0.39 / 2.09 / 1.51 / 0.77 MHz and 22.5 / −12.7 / 56.1 / 60.9 / 25.1° at tt /
ss / ff / ss_n40C_1v71 / ff_125C_1v71 (model bench, CI run of commit 3d06e79,
extracted core). With
the tracker off at tt, code 15, −40 °C the loop gives 0.66 MHz and 40.8°,
so the varactor and not the tracker sets the bandwidth. At codes 4 and 11,
the span the calibration reached in the runs, code 4 holds (2.91 to
3.40 MHz, 59.9° or more) and code 11 fails (2.12 MHz cold, 3.91 MHz hot),
figures from the 1.71 V tables and the nominal current a code.

14.4 Tracker too fast for the disturbance row
---------------------------------------------
The first tracker (gm 1.5 uS, Ct 15 pF) moved the PFD phase error by 9.6 ps
in the tracking run from a lock one preset step above vref. The change scales
with Kt gm / Ct, so the transconductor's output was scaled to an eighth and
Ct raised to 20 pF: gm 0.76 uS at tt, crossover about fc/230 to fc/470, and
4.4 ps at tt and 3.8 ps at ss_125C_1v71 with a Kt of twice Kvco (tracking
bench, schematic blocks). The run covers 2 us after the start, past the peak
at 0.9 to 1.2 us, since three pull time constants would take about 1.5 CPU
hours a corner.

14.5 Logic fault patch on the new loss rule
-------------------------------------------
The hit-compare fault removed the line that latched loss on a window exit,
which the new lock policy changed, so the patch no longer applied. It now
changes the compare in the new loss rule, and the logic bench reports two
misses on the 16-hit case with it.

14.6 Tracker fault without a figure
-----------------------------------
With the tracker's pair wired the wrong way round, the tracker bench raised
an error on the wrong-sign slopes and printed no gm, so the fault check found
no row that went from pass to fail and the CI run of commit 3d06e79 failed.
The bench now prints the negative gm (−0.76 uS at tt on the patched copy)
and measures nothing else, so tracker_gm fails on its figure, and the next
CI run (commit a707830) passed its four faults.

14.7 Preset ports in the pump decks
-----------------------------------
The preset cell gained vref and vmid, and the pump decks of benches/pumplib.py
kept the old instance, so the loop bench's model agreement run stopped with
too few parameters for the preset (loop bench at tt_025C_1v80, commit
b916e1f). The instance now carries the two ports.

14.8 Tracker drivers given twice
--------------------------------
The loop bench's controls hold the tracker in reset, and the tracking bench
drives track_rst and track_en itself, so its first deck named Rtrack_rst
twice and ngspice stopped. The loop's drivers now leave the tracker out when
a bench drives it.

14.9 Flat curve at a window end stopped the model bench
-------------------------------------------------------
With the lvt and native tracking pairs in the core, the main varactor's
curve at preset code 15 is flat cold on the slow process. After the swing
to −40 °C at ss_125C_1v71 the ±30 mV chord on bands 13 and 14 read −1.1
and −2.4 MHz/V, and at ss_n40C_1v71 the chord on band 5 read −0.23 MHz/V at
the corner's own temperature while the gain trim at code 15 on band 6
failed with no frequency rise across its span. The model bench refused the
non-positive gain and the failed calibration and printed nothing, so every
model row at those corners went unmeasured (model bench with all eight
targets on the cells of commit ae87553, and with four at ss_n40C_1v71). A
swing case with no positive gain at its tap, before or after the swing,
and a window-end calibration that fails as the logic would report it, now
count as a loop with no crossover and a margin of −180°, which fails
bandwidth_after_swing and phase_margin_after_swing. The bench prints their
numbers as swing_flat_cases and swing_uncalibrated_cases, and measures the
other rows as before.

14.10 Tuning table at ss, 1.71 V, −40 °C (open)
-----------------------------------------------
On the core of commit 6e18741 the tracked point sweep at ss, 1.71 V and
−40 °C stopped at its first vtrack point, band 0 with vctrl at VDD/2 and
vtrack at VDD/10, on a tank swing of 0.273 V, below the 0.3 V that the
sweep counts as running (tools/tuning_tables.py on the cells of commit
ae87553). That point follows the jump from band 15 at the end of the vctrl
curves, and it was not run on its own, so whether the core's swing is that
low there when settled is not known. The table of the old core was removed,
and the drift bench at ss, which calibrates and runs at that condition,
passed its own sweeps. The condition stays in the pending list.

14.11 Checks that kept the old core
-----------------------------------
Two checks still held figures of the core before commit 6e18741. The
oscillator noise test expected the 1.5 nH coil, and failed on the 1.09 nH
one. When the vco bench went to three points a band, its coverage sum
gained a check that each band rises through VDD/2, and the core bench, which
runs only the window edges, stopped with no run at VDD/2 (signoff run
signoff/vco_core.toml at commit d6b7dbe). The test reads 1.09 nH, and the
VDD/2 check is a function of the vco bench's own, so the core bench's sum is
as before.

14.12 Bandwidth at the cold slow range corner (open)
----------------------------------------------------
With the tracking pairs in the core, the model's worst bandwidth at
ss_n40C_1v71 fell to 2.23 MHz, against 2.4 MHz, on the N = 32 target that
locks on band 6 at preset code 4 (0.649 V), where the trim set pump code 25
for a local gain of 182 MHz/V (model bench at commit 2a0ca27, four targets).
The trim's chord over ±2 preset codes there reads about 28% more gain than
the slope at the lock, where the other corners read 3 to 8% more, so the
pump current is set low. A chord over ±1 code was run at ss_n40C_1v71 and
ff_125C_1v71 on a scratch copy: at ff_125C_1v71 the crossovers moved by
under 0.1 MHz, but at ss_n40C_1v71 they spread from 1.64 to 5.10 MHz, since
the cold slow curve is not smooth on the scale of one code. The span stays
at ±2 codes and the row stands in the pending list.

14.13 Flicker corner past the noise grid
----------------------------------------
With all eight targets at ss_125C_1v71 (make model-targets at commit
eb18605), the oscillator noise of the N = 32 target at +1/8 of a band step
found its upconverted flicker part above the white part at every offset of
its grid, up to 398 MHz, so the corner search raised an error and the model
bench printed no jitter. The corner is only a printed figure, and the jitter
integrates both parts whatever it is. The bench now prints the grid's top
as the corner with oscillator_flicker_corner_beyond_grid set to 1. The same
sweep showed that make model-targets stopped on signoff's non-zero exit for
rows not measured at a corner (jitter off its corners), so it now stops only
when the bench itself fails.

14.14 fb edge on a tank edge
----------------------------
In the CI run of commit db054d1 the in-lock run at ff_n40C_1v89 gave
split_count 1: one fb period read 31 oscillator cycles, and the lock row
was withheld. The fb period was 7.977 ns with every tank period near 249 ps,
and both of its fb edges lay within a picosecond of a tank rising edge, so
counting the tank edges between them dropped one. The divider's latency sets
that phase, and the in-lock run's step, 8 ps from that commit on, moved it
there. The count is now the fb period over the mean tank period inside it,
rounded, which reads 32 in every period of that run.
