* ============================================================================
* bias.spice : beta-multiplier and CML replica bias, zero-current start-up
* ============================================================================

.subckt bias ib_cp ib_preset ib_vco ib_buf1 ib_buf2 ib_pre ib_c2c ib_trk vdd vss

* ----------------------------------------------------------------------------
* Beta multiplier
* ----------------------------------------------------------------------------
XM1   ngate      ngate  vss    vss  sky130_fd_pr__nfet_01v8      w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ 4/2: unit device, long for Vt match
XM2a  pgate      ngate  rsrc   vss  sky130_fd_pr__nfet_01v8      w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ K = 4 with XM2b..d
XM2b  pgate      ngate  rsrc   vss  sky130_fd_pr__nfet_01v8      w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ K = 4
XM2c  pgate      ngate  rsrc   vss  sky130_fd_pr__nfet_01v8      w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ K = 4
XM2d  pgate      ngate  rsrc   vss  sky130_fd_pr__nfet_01v8      w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ K = 4
XR1   rsrc       vss    vss         sky130_fd_pr__res_high_po    w=1 l=17                                   $ 17/1: about 5.9 kohm, 20 uA at typical
XM3   ngate      pgate  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ lvt 8/2: same as the outputs
XM4   pgate      pgate  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ lvt 8/2: 0.9 V Vsg leaves XM2 headroom at 1.71 V cold

* The four K devices are repeated instances because mult= on the kit's
* device subcircuit scales only its mismatch, not its current.

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------
XM5   start      ngate  pgate  vdd  sky130_fd_pr__pfet_01v8      w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ 1/1: sense, charges start only
XM6   start      ngate  vss    vss  sky130_fd_pr__nfet_01v8      w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ 1/1: clears start once ngate rises
XM7   pgate      start  vss    vss  sky130_fd_pr__nfet_01v8      w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ 1/1: kicks pgate down, a few uA is enough

* XM5 is sourced from pgate, not vdd. While the core is off, pgate sits near
* VDD and ngate near ground, so start is pulled up at any ramp rate. Once
* running, pgate is within 0.2 V of ngate, far below the threshold of XM5,
* so the start-up draws leakage only.

* ----------------------------------------------------------------------------
* CML replica
* ----------------------------------------------------------------------------
* The amplifier holds VDD/2 across a resistor of the latch loads' width, so
* the CML tails carry VDD/(2 x 37.5 kohm) and every CML swing is a fixed share
* of VDD over process and temperature. Its tail hangs on ngate, so it starts
* with the beta multiplier, and with no replica current the tap side takes
* the whole tail and pulls rgate low.
XRtop   vdd        tap    vss         sky130_fd_pr__res_high_po    w=0.35 l=86                                $ 0.35/86: about 90 kohm, 10 uA divider
XRbot   tap        vss    vss         sky130_fd_pr__res_high_po    w=0.35 l=86                                $ 0.35/86: equal legs, tap at VDD/2
XM20    replica    rgate  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ lvt 8/2: same as the CML outputs
XRr1    replica    r1     vss         sky130_fd_pr__res_high_po    w=1.41 l=31.5                              $ 1.41 wide as the latch loads, 7.5 kohm
XRr2    r1         r2     vss         sky130_fd_pr__res_high_po    w=1.41 l=31.5                              $ five in series: 37.5 kohm, 24 uA at VDD/2
XRr3    r2         r3     vss         sky130_fd_pr__res_high_po    w=1.41 l=31.5                              $ as XRr2
XRr4    r3         r4     vss         sky130_fd_pr__res_high_po    w=1.41 l=31.5                              $ as XRr2
XRr5    r4         vss    vss         sky130_fd_pr__res_high_po    w=1.41 l=31.5                              $ as XRr2

* amplifier
XM21    atail      ngate  vss    vss  sky130_fd_pr__nfet_01v8      w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ 2/2: half of XM1, 10 uA
XM22    adiode     replica atail vss  sky130_fd_pr__nfet_01v8_lvt  w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ lvt 4/1: 0.3 V left for the tail at 0.86 V cold
XM23    rgate      tap    atail  vss  sky130_fd_pr__nfet_01v8_lvt  w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ lvt 4/1: as its pair
XM24    adiode     adiode vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ lvt 2/2: density of XM20, so rgate rests at its level
XM25    rgate      adiode vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ lvt 2/2: as its pair
XCc     rgate      vdd               sky130_fd_pr__cap_mim_m3_1   w=20 l=20                                   $ 0.8 pF: 57 to 63 degrees of margin at the corners

* ----------------------------------------------------------------------------
* Outputs
* ----------------------------------------------------------------------------
XM10  ib_cp      pgate  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ lvt 8/2: 1:1, long for 0.5 to 1.0 V compliance
XM11  ib_preset  pgate  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ lvt 8/2: 1:1
XM12  ib_vco     pgate  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ lvt 8/2: 1:1
XM13  ib_buf1    rgate  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ lvt 8/2: 1:1 of the replica
XM14  ib_buf2    rgate  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ lvt 8/2: 1:1
XM15  ib_pre     rgate  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ lvt 8/2: 1:1
XM16  ib_c2c     rgate  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ lvt 8/2: 1:1
XM17  ib_trk     pgate  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ lvt 2/2: 1:4 of the beta multiplier, 5 uA for the tracker

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Cw_pgate  pgate    vss  10f    $ est. wire, gate line to three mirrors
Cw_rgate  rgate    vss  15f    $ est. wire, gate line to four mirrors
Cw_rep    replica  vss  5f     $ est. wire
Cw_ngate  ngate    vss  5f     $ est. wire

.ends bias
