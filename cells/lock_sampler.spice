* ============================================================================
* lock_sampler.spice : falling-edge sampling of up and dn
* ============================================================================

.subckt lock_sampler up dn ref hit_up hit_dn vdd vss

* ----------------------------------------------------------------------------
* Clock buffer
* ----------------------------------------------------------------------------
XM1   refb0   ref     vss     vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ 0.84/0.15: light load on ref_clk
XM2   refb0   ref     vdd     vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94  $ 1.68/0.15: balanced edges with XM1
XM3   refi    refb0   vss     vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ 0.84/0.15: drives eight pass gates
XM4   refi    refb0   vdd     vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94  $ 1.68/0.15: balanced edges with XM3
XM5   refb1   ref     vss     vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ as XM1
XM6   refb1   ref     vdd     vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94  $ as XM2
XM7   refb    vdd     refb1   vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ 0.84/0.15: always-on pass gate, stands in for XM3
XM8   refb    vss     refb1   vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94  $ 1.68/0.15: always-on pass gate

* refb passes an inverter and a pass gate, refi two inverters, so both reach
* the flops together. A refb one stage early would close the pass gates about
* 60 ps apart for rising and falling inputs.

* Each flop is a static master-slave pair. The master follows the inverted
* input while ref is high and closes on its falling edge, so hit_up is the
* level of up at that edge, held for one reference cycle.

* ----------------------------------------------------------------------------
* UP flop
* ----------------------------------------------------------------------------
XM11  up_db   up      vss     vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ 0.42/0.15: input buffer, light load on the PFD output
XM12  up_db   up      vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ 0.84/0.15: balanced edges with XM11
XM13  up_ma   refi    up_db   vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ 0.42/0.15: master pass gate
XM14  up_ma   refb    up_db   vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ 0.84/0.15: master pass gate
XM15  up_mb   up_ma   vss     vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ 0.42/0.15: master forward inverter
XM16  up_mb   up_ma   vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ 0.84/0.15: master forward inverter
XM17  up_mc   up_mb   vss     vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ 0.42/0.15: master keeper
XM18  up_mc   up_mb   vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ 0.42/0.15: master keeper, weak pull-up
XM19  up_ma   refb    up_mc   vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ 0.42/0.15: keeper gate, on while ref is low
XM20  up_ma   refi    up_mc   vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ 0.42/0.15: keeper gate
XM21  up_sa   refb    up_mb   vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ 0.42/0.15: slave pass gate
XM22  up_sa   refi    up_mb   vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ 0.84/0.15: slave pass gate
XM23  up_sb   up_sa   vss     vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ 0.42/0.15: slave forward inverter
XM24  up_sb   up_sa   vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ 0.84/0.15: slave forward inverter
XM25  up_sc   up_sb   vss     vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ 0.42/0.15: slave keeper
XM26  up_sc   up_sb   vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ 0.42/0.15: slave keeper, weak pull-up
XM27  up_sa   refi    up_sc   vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ 0.42/0.15: keeper gate, on while ref is high
XM28  up_sa   refb    up_sc   vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ 0.42/0.15: keeper gate
XM29  hit_up  up_sb   vss     vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ 0.84/0.15: output to the logic
XM30  hit_up  up_sb   vdd     vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94  $ 1.68/0.15: balanced edges with XM119

* ----------------------------------------------------------------------------
* DN flop
* ----------------------------------------------------------------------------
XM41  dn_db   dn      vss     vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ 0.42/0.15: as XM11
XM42  dn_db   dn      vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ 0.84/0.15: as XM12
XM43  dn_ma   refi    dn_db   vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ 0.42/0.15: as XM13
XM44  dn_ma   refb    dn_db   vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ 0.84/0.15: as XM14
XM45  dn_mb   dn_ma   vss     vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ 0.42/0.15: as XM15
XM46  dn_mb   dn_ma   vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ 0.84/0.15: as XM16
XM47  dn_mc   dn_mb   vss     vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ 0.42/0.15: as XM17
XM48  dn_mc   dn_mb   vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ 0.42/0.15: as XM18
XM49  dn_ma   refb    dn_mc   vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ 0.42/0.15: as XM19
XM50  dn_ma   refi    dn_mc   vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ 0.42/0.15: as XM20
XM51  dn_sa   refb    dn_mb   vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ 0.42/0.15: as XM21
XM52  dn_sa   refi    dn_mb   vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ 0.84/0.15: as XM22
XM53  dn_sb   dn_sa   vss     vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ 0.42/0.15: as XM23
XM54  dn_sb   dn_sa   vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ 0.84/0.15: as XM24
XM55  dn_sc   dn_sb   vss     vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ 0.42/0.15: as XM25
XM56  dn_sc   dn_sb   vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ 0.42/0.15: as XM26
XM57  dn_sa   refi    dn_sc   vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ 0.42/0.15: as XM27
XM58  dn_sa   refb    dn_sc   vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ 0.42/0.15: as XM28
XM59  hit_dn  dn_sb   vss     vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ 0.84/0.15: as XM29
XM60  hit_dn  dn_sb   vdd     vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94  $ 1.68/0.15: as XM30

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Cw_refi  refi  vss  3f    $ est. wire, clock to both flops
Cw_refb  refb  vss  3f    $ est. wire, clock to both flops

.ends lock_sampler
