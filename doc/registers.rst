.. ============================================================================
.. registers.rst : register map of the Denim-Tank logic
.. ============================================================================

=========================
Denim-Tank register map
=========================

1. Port
=======

The registers sit on a 16-bit port in the ``ref_clk`` domain. A write takes
``reg_addr`` and ``reg_wdata`` on the rising edge where ``reg_write`` is high.
``reg_rdata`` follows ``reg_addr`` combinationally. Bits not listed read 0 and
ignore writes. The Python model ``denim.calibration.Registers`` holds the same
map, and the logic bench compares the two after every case.

2. Map
======

The table below gives every register with its fields.

======= ========= ======= ======================================= ====== ==========
Address Register  Bits    Field                                   Access Reset
======= ========= ======= ======================================= ====== ==========
0x0     CTRL      0       enable                                  RW     1
                  1       N select (0: N = 31, 1: N = 32)         RW     1
                  2       start calibration, reads 0              W      0
                  3       automatic relock after a loss           RW     0
0x1     STATUS    3:0     sequencer state (section 4)             R      1
                  4       locked                                  R      0
                  5       lock lost, latched                      R      0
                  6       calibration done                        R      0
                  7       calibration failed                      R      0
                  10:8    failure reason (section 4)              R      0
                  11      window warning                          RW1C   0
                  12      tracker at its low end                  RW1C   0
                  13      tracker at its high end                 RW1C   0
                  14      reference stopped                       RW1C   0
0x2     BAND      3:0     band in use, override value             RW     0
                  8       band override                           RW     0
0x3     PRESET    3:0     preset code in use, override value      RW     5
                  8       preset override                         RW     0
0x4     ICP       5:0     pump code in use, override value        RW     32
                  8       pump code override                      RW     0
0x5     DIVIDER   3:0     S in use, override value                RW     2
                  7:4     P in use, override value                RW     15
                  8       divider override                        RW     0
0x6     LOCK_CFG  3:0     log2 of the lock persistence            RW     8
                  7:4     log2 of the hit window                  RW     6
                  11:8    log2 of the hit limit                   RW     4
                  15:12   lock time-out in us                     RW     10
0x7     COUNT     3:0     residue of the last window              R      0
                  15:4    fb edges of the last window             R      0
======= ========= ======= ======================================= ====== ==========

A read of BAND, PRESET or ICP returns the override value while its override
bit is set, and the calibrated code otherwise. With an override set, the next
calibration skips the step that would find that code (the band search and the
end-band check for BAND, the lock-voltage search for PRESET, the gain windows
for ICP). P and S are taken at the start of each calibration, from DIVIDER
when its override is set and from N select otherwise. The last window's count
in prescaler cycles is edges x P + P - residue.

Writing CTRL with enable and start set begins a calibration from any state,
which clears lock at once. Clearing enable returns the sequencer to IDLE and
clears lock. The reset values of LOCK_CFG are parameters of ``denim_logic``,
so a short co-simulation can shorten the persistence and the windows.

STATUS bits 14:11 hold events. Each is set when its event occurs and stays
set until STATUS is written with a 1 in that bit (RW1C), and a new calibration
leaves them as they are. A bit written with 1 while its event is still
present stays set.

3. Lock policy
==============

After the release the lock detector watches the PFD hits, the fb edges and
``in_window``. Lock is set as described in Denim-Tank logic, section 3, and
``div_en`` rises with it, so the ÷4 is held from reset until the first lock.
While locked the tracker integrates vctrl against the held preset tap
(``track_en`` high). Through every calibration ``track_rst`` holds vtrack at
VDD/2, and from the release until lock vtrack holds. The band never changes
while locked. The rules and counts are given in the table below.

========================= ============================================================
Event                     Action
========================= ============================================================
window exit               ``in_window`` low for 4 samples in a row (WINDOW_FILTER)
                          while the loop is closed sets the window warning. Lock,
                          ``div_en`` and the tracker are left as they are. Fewer
                          low samples do nothing.
loss                      more than 16 hits in a 64-cycle hit window, or a 256-cycle
                          frame with an fb edge count more than one away from 256,
                          while locked. Lock and ``div_en`` fall, ``track_en``
                          falls so vtrack holds, and STATUS shows LOST.
railed loop               lock never qualifies, so the calibration fails with the
                          time-out (reason 4) and the window warning set
reference stopped         8 fb edges without a synchronised reference edge
                          (REF_STOP_EDGES) clear ``div_en`` at once, at most 12 fb
                          edges after the last reference edge. When the reference
                          returns, the reference-stopped bit is set and a lock in
                          place is lost.
tracker range end         ``track_lo`` or ``track_hi`` high while locked sets its bit.
                          The tracker stops there on its own, and the logic takes no
                          action. The comparators are ignored otherwise, because
                          vtrack starts discharged at power-up.
========================= ============================================================

A warning is a report only. The tracker already runs whenever lock is held,
so the warning does not start it, and clk_out is never gated on it. The
check of the reference runs on fb, which keeps running as vctrl falls when
the reference stops, and its flag holds ``div_en`` low until the ref_clk side
has latched the loss, so clk_out gives no pulse when the reference returns.
With automatic relock set, a loss starts a new calibration.

4. States and reasons
=====================

The sequencer state in STATUS takes the values in the table below.

===== ========== ===================================================
Value State      Meaning
===== ========== ===================================================
0     IDLE       enable low, loop open
1     STARTUP    wait for the bias and the oscillator after reset
2     BAND       band search
3     PRESET     lock-voltage search
4     END_CHECK  end band counted at VDD/4 or 3VDD/4
5     GAIN       gain windows
6     TRIM       pump code division
7     ACQUIRE    loop released, lock qualification
8     LOCKED     lock set, ÷4 enabled
9     LOST       loss latched after lock, loop still closed
10    FAILED     calibration failed, loop open
===== ========== ===================================================

The failure reason in STATUS takes the values in the table below.

===== ===================================================================
Value Reason
===== ===================================================================
0     none
1     target below the bottom band at VDD/4
2     target above the top band at 3VDD/4
3     no frequency rise across the gain span
4     lock not set within the time-out
===== ===================================================================

5. Bring-up software
====================

The header ``sw/denim_tank.h`` holds the map of section 2, the counts of
section 3 and the values of section 4 as C defines, with the reset value of every register and the
package counts that bound a calibration. Field masks are in place, so a field
reads as ``(word & MASK) >> SHIFT``. The bring-up code (``sw/bringup.c``,
declared in ``sw/bringup.h``) reaches the chip only through a bus structure of
three calls, ``read16(address)``, ``write16(address, value)`` and
``wait_us(us)``, each handed the bus context. ``make bringup`` builds it with
g++ as ``build/sw/libdenim_bringup.so``, and the tests drive it through ctypes
against ``denim.calibration.Registers``.

At power-up the code reads STATUS. During the start-up wait it writes CTRL with
enable and N select only, because a start would cut the wait short, and the
chip calibrates when the wait ends. From any other state it writes CTRL with
start. The wait can end between the read and the write, in which case the
divider in use differs from the requested N and the calibration is started once
more. A relock writes CTRL with start and the new N select. Every CTRL write
keeps the automatic relock bit.

STATUS is then polled every microsecond until it shows LOCKED, FAILED, LOST or
IDLE. Each poll waits before it reads, because a CTRL write reaches STATUS two
reference cycles later and an immediate read would return the previous lock.
The polls are bounded by a count derived from the time-out field of LOCK_CFG,
read before the write::

    polls = ceil((2504 + 8 + 250 at power-up) / 125) + time-out in us + 4

Here 2504 reference cycles is the longest calibration (every search window,
the second lock-voltage search in the adjacent band, the end-band check, both
gain windows and the trim), 8 cycles is the lock latency and 4 us is the
margin. With the reset time-out of 10 us the limit is 37 polls at power-up and
35 for a relock. The chip's own time-out therefore ends a sequence first, and
its failure is returned with reason 4.

The result holds the four events of STATUS as the last poll read them, so a
window warning during a good lock is returned with ``DENIM_OK`` and a warning
set, and a railed loop with ``DENIM_FAILED``, reason 4 and a warning. A
reference that stopped while locked is returned as ``DENIM_LOST`` with the
reference-stopped event. Neither power-up nor relock clears the events. That
is left to ``denim_clear_events``, so that an event is never lost between two
reads.

The functions are listed in the table below.

============================================ ===================================================
Function                                     Action
============================================ ===================================================
``denim_power_up(bus, n, result)``           lock at N = 31 or 32 after reset, status in result
``denim_relock(bus, n, result)``             calibrate and lock at a new N, status in result
``denim_read_status(bus, result)``           state, lock, loss, done, failure, reason, the
                                             four events, band, preset, pump code, P and S
                                             in use, last window's count in prescaler cycles
``denim_clear_events(bus, result)``          status as ``denim_read_status``, then the events
                                             read as set are cleared
``denim_write_settings(bus, settings)``      every RW field, CTRL last and without start
``denim_read_settings(bus, settings)``       every RW field, codes and divider as in use
``denim_calibration_cycles()``               longest calibration in reference cycles
``denim_poll_limit(timeout_us, from_reset)`` poll limit of the formula above
============================================ ===================================================

The functions return the codes in the table below.

===== ====================== ==========================================================
Value Code                   Meaning
===== ====================== ==========================================================
0     ``DENIM_OK``           LOCKED reached
1     ``DENIM_FAILED``       FAILED reached, the chip's reason in the result
2     ``DENIM_TIMEOUT``      poll limit spent without an end state
3     ``DENIM_LOST``         LOST reached, lock set and lost with automatic relock off
4     ``DENIM_DISABLED``     IDLE reached, enable low
5     ``DENIM_BAD_ARGUMENT`` N other than 31 or 32, a missing bus call or a field
                             value out of range, and nothing written
===== ====================== ==========================================================
