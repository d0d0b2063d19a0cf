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
0x1     STATUS    3:0     sequencer state (section 3)             R      1
                  4       locked                                  R      0
                  5       lock lost, latched                      R      0
                  6       calibration done                        R      0
                  7       calibration failed                      R      0
                  10:8    failure reason (section 3)              R      0
0x2     BAND      3:0     band in use, override value             RW     0
                  8       band override                           RW     0
0x3     PRESET    3:0     preset code in use, override value      RW     7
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

3. States and reasons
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
5     vctrl left the window before lock
===== ===================================================================
