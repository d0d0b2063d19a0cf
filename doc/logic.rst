.. ============================================================================
.. logic.rst : calibration and lock logic of the Denim-Tank PLL
.. ============================================================================

=====================
Denim-Tank logic
=====================

1. Design
=========

The logic is synthesisable SystemVerilog in ``rtl/``, one module a file, with
the top ``denim_logic``. Every count and span it shares with the Python model
is a localparam of ``rtl/denim_pkg.sv``, which ``denim/params.py`` reads, and
``denim/calibration.py`` applies the same rule to a tuning table. The table
below lists the modules.

========================= ====================================================
Module                    Contents
========================= ====================================================
denim_logic               top, connected to the analog top's code and status ports
denim_sequencer           start-up wait, calibration steps, release, lock state
denim_freq_counter        window reset and freeze, Gray counter on fb, count
denim_successive_search   four-step search shared by band and preset
denim_band_search         band nearest the target at preset code 5
denim_voltage_search      lock preset and the drift reserve check
denim_end_check           end band counted at VDD/4 or 3VDD/4
denim_gain_trim           two gain windows, division and clamp of the pump code
denim_lock_detect         hit count, fb edge frames and window filter
denim_ref_monitor         reference-activity check clocked by fb
denim_registers           register port (Denim-Tank register map)
========================= ====================================================

The top's ports are listed in the table below.

==================================== ========= ====================================
Port                                 Direction Description
==================================== ========= ====================================
ref_clk                              input     125 MHz reference, the only clock
rst_n                                input     asynchronous reset, released on ref_clk
reg_addr[3:0], reg_wdata[15:0]       input     register address and write data
reg_write                            input     write strobe
reg_rdata[15:0]                      output    read data
band[3:0], preset[3:0], icp[5:0]     output    oscillator band, preset DAC, pump code
preset_en, pfd_en                    output    loop open (preset drives vctrl) or closed
p[3:0], s[3:0]                       output    program and swallow counts
cnt_rst_n, freeze                    output    counter window reset and freeze
fb, residue[3:0]                     input     divided clock and program counter state
hit_up, hit_dn                       input     lock sampler outputs
in_window                            input     vctrl between VDD/4 and 3VDD/4
div_en                               output    ÷4 enable, the latched lock while the
                                               reference runs
lock                                 output    latched lock
track_lo, track_hi                   input     vtrack below VDD/10 or above 9VDD/10,
                                               asynchronous
track_en, track_rst                  output    tracker integrating, vtrack held at VDD/2
==================================== ========= ====================================

2. Calibration
==============

After reset the sequencer waits 250 cycles (2 us) and then calibrates. The
loop is open throughout, with the PFD disabled and the preset buffer driving
vctrl. Each window holds the counters in reset for 32 cycles while the preset
settles, counts for 64 or 512 cycles and freezes. The fb edges are summed
until four cycles after the freeze, and the count, fb edges x P + P - residue
in prescaler cycles, is ready three cycles later. The target of a 64-cycle
window is 64 x P (960) at either N.

1. The band search runs four windows at preset code 5 (0.42 VDD) and keeps
   the measured band nearest the target (band 0 when every trial ran fast).
   The search sits below VDD/2 because cold on the slow corner the varactor
   flattens above VDD/2, where a lock leaves too little oscillator gain for
   the bandwidth.
2. The lock-voltage search runs four windows in that band. A lock preset
   below code 4 or above code 11 takes the adjacent band and repeats the search
   once. Four codes keep the lock voltage 0.2 V inside the window at 1.71 V.
3. On band 0 or 15, one more window at preset 0 or 15 fails the calibration if
   the target lies outside the band.
4. Two 512-cycle windows at the lock preset minus and plus 2 codes, clamped to
   0 and 15, give the count rise. The pump code is
   ``(2 C span + rise) / (2 rise)``, which rounds C x span / rise, clamped to
   16 and 61.
5. The loop is released with vctrl at the lock preset.

The constant C is 552. It places the crossover at 3.0 MHz with b = 20, R2 =
10.6 kohm and a 12.5 uA unit at 1.8 V, and gives code 32 at 150 MHz/V, N = 32
and a 4-code span. Because the unit current is VDD over a resistor matched to
R2 and the count rise is the gain over N in prescaler cycles, VDD, N and the
sheet resistance drop out of C.

A calibration without a band move takes 1976 cycles from the band search to
the release (15.8 us), and lock follows 264 cycles later when the phase is
acquired without hits. ``denim.calibration.lock_time_us`` adds these counts
from the package.

3. Lock detector
================

Lock is set when three conditions hold together: 256 cycles without a hit on
``hit_up`` or ``hit_dn``, the last 256-cycle frame holding 256 fb edges within
one, and ``in_window`` high. Frames start on the first fb edge after the
release, because the counters leave reset with the loop. If lock is not set
within 10 us of the release, the calibration fails with reason 4, and this is
how a railed loop ends.

Once locked, only two rules latch a loss: more than 16 hits in a 64-cycle
window, or a frame whose fb edge count is more than one away from 256. A new
persistence written to LOCK_CFG starts a new frame, so no frame is judged
against a length it did not run. Loss
is latched, lock returns only through a new calibration, and ``div_en``
follows the latched lock, so the ÷4 runs from the first lock until a loss.
With automatic relock set, a loss starts a new calibration.

``in_window`` is filtered. Four low samples in a row (WINDOW_FILTER) while
the loop is closed give one window exit, which sets the window warning of
STATUS and nothing else. The vctrl ripple at twice the oscillator frequency
can put one sample out on a lock near the window edge, and the fabric clock
must not stop for it.

The tracker control follows the sequencer. ``track_rst`` is high from reset
and through every calibration, so vtrack sits at VDD/2 while the band and gain
are measured, and it falls one cycle after the release. ``track_en`` is the
latched lock, so vtrack holds from the release until lock and again after a
loss. A window warning therefore leaves the tracker running as it was. The
range-end comparators ``track_lo`` and ``track_hi`` reach two flops each and
set their STATUS bits. The band and the preset code are never changed while
locked.

The reference-activity check (``denim_ref_monitor``) is needed because
everything else stops with ref_clk, which would freeze lock high while vctrl
falls. A flop toggled by ref_clk is taken into fb through three flops, and
8 fb edges without a toggle (REF_STOP_EDGES) set a flag on fb that clears
``div_en`` through a gate after the lock flop. This happens at most 12 fb
edges after the last reference edge (REF_STOP_EDGES + REF_SYNC_EDGES). The
flag is taken back into ref_clk through two flops. When the reference returns
it sets the reference-stopped bit and latches a loss if lock was held. The
flag clears only once the reference toggles again and the lock it gates has
fallen, so ``div_en`` stays low across the return.

4. Clock domains
================

The logic is clocked by ``ref_clk``, except the reference-activity check of
section 3, which runs on fb. fb is a clock of its own, so its edges
are counted by a 4-bit Gray counter clocked by fb and read in the
``ref_clk`` domain through two flops. Only the steps of that count are used,
at most two a cycle. The step is registered, so it lags fb by three cycles,
and within a window the steps are summed for four cycles after the freeze.
This covers a program-counter wrap on the freeze edge with its fb edge still
1 ns on its way. ``residue`` is read only after the freeze, when it is static.
The fb counter leaves reset asynchronously to fb, which is a timing exception
for the flow. A step disturbed by the release falls in the
start-up wait, where no count is taken. ``hit_up`` and ``hit_dn`` are
sampled on the falling edge by the lock sampler and ``in_window`` by clocked
comparators, so all three are stable at the rising edge, where the logic
registers them before any other use.

5. Pipeline
===========

Every path fits one 8 ns cycle at the slow corner, so the long arithmetic is
split over registered stages. The added cycles are localparams of the package
and enter the model's event counts. The stages and the cycles that each adds
are listed in the table below.

=================================== ======= =================================================
Stage                               Cycles  Contents
=================================== ======= =================================================
fb step                             1       Gray decode and step, registered before the sum
partial products                    1       edges x P[1:0], edges x P[3:2], P - residue
count                               1       sum of the partial products and the offset
distance from the target            1       magnitude and sign of count - 64 x P for the
                                            searches
count difference                    1       rise of the second gain window over the first,
                                            so that a division step is one subtraction
lock inputs                         1       hit_up or hit_dn, and in_window
frame total                         1       a frame's fb edges judged in the next cycle
lock, loss and window exit          1       the decisions registered ahead of the sequencer
=================================== ======= =================================================

A window therefore takes the settle, the count, four capture cycles
(CAPTURE_CYCLES), three pipeline cycles (PIPELINE_CYCLES) and two decision
cycles. The trim takes 18 cycles after the second gain window (TRIM_CYCLES),
and lock follows the persistence by 8 cycles when the last hit precedes the
release (LOCK_LATENCY_CYCLES). The limits of the lock detector are decoded from
LOCK_CFG into registers one cycle after a write, and the time-out in cycles
likewise, which is long before a release can use them. The hit and frame
counters compare against these registers only.

6. Co-simulation
================

``denim_logic_cosim`` wraps the top for ngspice's d_cosim. vlnggen reorders the
ports of a top module, so the wrapper has one input and one output vector,
each listed most significant bit first on the d_cosim instance. The vectors are
given in the table below.

========= ===== ==================================================================
Vector    Bits  Signals, most significant first
========= ===== ==================================================================
inputs    12    ref_clk rst_n fb residue[3:0] hit_up hit_dn in_window track_lo
                track_hi
outputs   30    band[3:0] icp[5:0] preset[3:0] preset_en pfd_en p[3:0] s[3:0]
                cnt_rst_n freeze div_en lock track_en track_rst
========= ===== ==================================================================

The wrapper writes the BAND, PRESET and ICP overrides from its parameters and
then a start to CTRL in the first four cycles after reset, so the sequencer
skips every search and releases the loop about 70 ns after reset. Its
parameters also set N and the lock counts, with a persistence of 16 cycles by
default, so lock and ``div_en`` switch within a short transistor run. The
library is built from the sources in ``rtl/`` with
``ngspice vlnggen -- --top-module denim_logic_cosim ...`` and named by hand,
because vlnggen takes its name from a ``.v`` source.

7. Verification
===============

The logic bench (``benches/logic.py``) builds the RTL with Verilator and runs
cocotb cases around a plant in ``tests/logic/plant.py``: the oscillator from a
tuning table, a program counter with reset, freeze, residue and a delayed fb,
and a type-2 phase model with the lock sampler and window monitor once the
loop is closed. A tracker in the plant integrates vctrl against the held tap
while ``track_en`` is high and moves the oscillator by 5% a volt of vtrack,
with range-end comparators. Each case compares every register with
``denim.calibration.Registers`` fed with the same window counts and told of
the case's events, every window count with the prescaler cycles the plant
counted, and the calibration length, start-up wait and lock delay with the
event model. Throughout every case ``div_en`` is never high without lock and
never low with lock held (except across a stopped reference), ``track_en``
follows lock, ``track_rst`` is high in every calibration step and the band
holds while locked. The cases about lock after the calibration start from
the calibrated codes as overrides, to skip the searches. An Icarus test counts X or
Z bits on every output from the reset on, over 3000 cycles and all register
addresses. A last check builds the co-simulation library with vlnggen, runs it
in ngspice with a 125 MHz fb and checks that lock follows the release after
the persistence, that ``div_en`` and ``track_en`` rise with it and that
``track_rst`` falls a cycle after the release.

The tables in ``tests/cases/tuning_synthetic/`` are written by
``tests/logic/synthetic_tuning.py`` and stand in for the oscillator's own
tables until those exist in ``tests/cases/tuning/``, which the bench then
reads instead. The cases and their results are listed in the table below
(logic bench, signoff sim at tt_025C_1v80, commit 7cdef3e, RTL around the
plant model, measured tables).

============================================== ==========================================================
Case                                           Checks
============================================== ==========================================================
calibration at N = 31 and 32, three corners    registers, counts and timing; lock held for 600 cycles
relock from N = 31 to 32                       lock cleared within two windows, relocked at N = 32
no band reaches the target                     failure status, lock and div_en never raised
1, 5 and 30 MHz beyond each end band           as above, at 1.71 V and 1.89 V
railed loop, error of ±1e-3 and ±1e-4          lock never set, time-out failure with the warning (once a
                                               loss, now that a window exit is a warning)
railed after lock, error of ±1e-3              warning, then loss on the hit rule and div_en low
1% error after lock, lock sampler quiet        loss on the frame count
exact N x fref, random counter state           every window counts 64 x P or 512 x P exactly
exact N x fref, wrap on the freeze, fb 1 ns    as above
known linear gain of 150 MHz/V                 count rise within one of the gain x Tw x P / N
nonlinear gain, target ±half a band step       registers against the model
lock preset 1 on band 0 and 14 on band 15      pump code from the clamped span
phase step of 0.55 periods                     warning, then lock (once a loss before lock)
hits during acquisition                        lock set no sooner than 256 cycles after the last hit
a hit every 200 cycles after the release       time-out failure 10 us after the release
16 and 17 hits after lock                      lock held, loss latched, relock when set
in_window low for 1 and 3 samples after lock   no warning, lock and div_en held
in_window low for 4 samples after lock         warning, lock and div_en held
drift of -2.2% after lock in 300 cycles        warning, no loss, vctrl back within a preset step of the
                                               held tap and vtrack above VDD/2 after 2800 cycles
drift of -1.2% on a tracker of ±VDD/20         tracker high-end bit, no warning, lock held
reference held for 32 fb edges after lock      div_en low within 8 to 12 fb edges of the last reference
                                               edge, reference-stopped bit and loss once it returns
d_cosim release in ngspice                     lock 152 ns after the release (16-cycle persistence),
                                               track_en with it, track_rst low a cycle after the release
============================================== ==========================================================

Every case is met (failures = 0) and the reset test finds no unknown output
(reset_unknowns = 0). The reference stop cleared ``div_en`` 11 fb edges after
the last reference edge. The bench took 30 s of wall time and 38 CPU seconds,
both Verilator builds included. The planted fault
``tests/faults/hit_limit_compare.patch`` makes the 16-hit case end in a latched
loss, which the bench reports as two failures.

8. Physical design
==================

The logic is placed and routed by the stock OpenROAD flow on the sky130hd
platform. ``flow/run.sh`` (``make flow``) runs it with ``flow/config.mk`` and
writes every output under ``build/flow``. Yosys reads the SystemVerilog through
its built-in slang frontend, with ``denim_logic`` as the top and the
co-simulation wrapper left out. The settings are given in the table below.

============================= ==================================================
Setting                       Value
============================= ==================================================
Slow corner                   sky130_fd_sc_hd__ss_100C_1v60
Fast corner                   sky130_fd_sc_hd__ff_n40C_1v95
Derate                        0.95 early, 1.05 late, in the SDC
Repair margins                0.1 ns setup and hold
Repair after the clock tree   ``flow/post_cts.tcl``, with the tree's latencies
Adders                        prefix adders swapped by timing
                              (SWAP_ARITH_OPERATORS)
Floorplan                     25% core utilisation, placement density 0.60,
                              the platform's power grid
============================= ==================================================

Both corners are timed in every repair, so hold is repaired at the fast corner
while setup is repaired at the slow one. The flow's final step writes the
setup, hold and pulse-width reports of each corner with the extracted
parasitics (``flow/final_checks.tcl``).

8.1 Clocks and ports
--------------------

ref_clk has a period of 8 ns. fb is a second clock, asynchronous to ref_clk,
constrained at its fastest. During calibration the oscillator visits its whole
bank, up to 4.5035 GHz at the top of band 15 at ff_n40C_1v89 (extracted tuning
table), so at N = 31 the period of fb is 31 / 4.5035 GHz = 6.883 ns. The
counters hold fb high for 8 of the 15 program counts, 4.32 ns at 4.0 GHz
(divider bench at ss_125C_1v71, commit a4693f6, schematic), which scales to
3.837 ns at 4.5035 GHz. The flip-flops clocked by fb thus see their real pulse
widths in the flow's pulse-width check.

The port timing is given in the table below. Delays are in ns from the named
edge of ref_clk.

================================ ========== ========= ============================================
Ports                            Edge       Max delay Reason
================================ ========== ========= ============================================
hit_up, hit_dn, in_window        falling    3.0       lock sampler and window monitor decide on the
                                                      falling edge; the lock sampler bench reads
                                                      hit 3 ns after it
residue[3:0]                     rising     11.0      stops once freeze has passed the counters'
                                                      synchroniser; read four cycles after freeze,
                                                      timed as a multicycle path of 3
rst_n, reg_addr, reg_wdata,      rising     2.4       fabric side, 30% of the period each way,
reg_write (in); reg_rdata,                            because reg_addr selects reg_rdata without
lock (out)                                            a register
band, icp, preset, preset_en,    rising     1.0       analog top, settled 1 ns ahead of the next
pfd_en, p, s, cnt_rst_n, freeze,                      rising edge
div_en, track_en, track_rst
(out)
track_lo, track_hi               none       none      asynchronous levels taken through two
                                                      flops, a false path
================================ ========== ========= ============================================

The rst_n release of the fb counter is not timed against fb, because a step it
disturbs falls in the start-up wait. The reference monitor's flags cross
between the clocks through their own flops, and the gate that clears
``div_en`` from the fb side is left untimed with the clock groups, because it
acts only once ref_clk has stopped.

8.2 Results
-----------

The flow routes the logic without a violation and meets setup and hold at
both corners. The figures are given in the table below (bench flow, commit
7cdef3e, routed, sky130hd slow/fast Liberty).

============================== ============ ============
Figure                         Slow         Fast
============================== ============ ============
Worst setup slack (ns)         0.275        1.091
Worst hold slack (ns)          0.651        0.136
fb pulse-width slack (ns)      2.437        2.858
============================== ============ ============

The routed block has no detailed-route violation (route_violations = 0). It
holds 6460 cells with the taps and without the fill, 49442 um2 of cells in a
core of 163141 um2. The fb pulse-width slack is the worst over the 17
flip-flops that fb clocks, high and low, the reference monitor's included.

The worst setup path at the slow corner is on the fabric side, where
``reg_addr`` selects ``reg_rdata`` within the 3.2 ns that the two 2.4 ns
budgets leave, and the worst hold path at the fast corner is the STATUS write
from ``reg_wdata`` into the event bits. The paths clocked by fb have 4.0 ns of
setup slack. Before the pipeline (section 5) the same flow missed setup by
7.662 ns at the slow corner and by 1.844 ns at the fast one (bench flow,
commit eae79b1, routed).

The bench took 394 s of wall time and 657 CPU seconds (10.9 CPU minutes) on
two cores, most of it in detailed routing.
