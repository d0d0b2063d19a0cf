* ============================================================================
* bias.spice : beta-multiplier bias with zero-current start-up
* ============================================================================

.subckt bias ib_cp ib_preset ib_vco ib_buf1 ib_buf2 ib_pre ib_c2c vdd vss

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
* Outputs
* ----------------------------------------------------------------------------
XM10  ib_cp      pgate  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ lvt 8/2: 1:1, long for 0.5 to 1.0 V compliance
XM11  ib_preset  pgate  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ lvt 8/2: 1:1
XM12  ib_vco     pgate  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ lvt 8/2: 1:1
XM13  ib_buf1    pgate  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ lvt 8/2: 1:1
XM14  ib_buf2    pgate  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ lvt 8/2: 1:1
XM15  ib_pre     pgate  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ lvt 8/2: 1:1
XM16  ib_c2c     pgate  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ lvt 8/2: 1:1

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Cw_pgate  pgate  vss  20f    $ est. wire, gate line to seven mirrors
Cw_ngate  ngate  vss  5f     $ est. wire

.ends bias
