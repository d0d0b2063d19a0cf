* ============================================================================
* pfd.spice : phase-frequency detector, TSPC flops, delayed reset
* ============================================================================

.subckt pfd ref fb en up upb dn dnb vdd vss

* ----------------------------------------------------------------------------
* Input buffers
* ----------------------------------------------------------------------------
XM1      refb    ref     vss     vss  sky130_fd_pr__nfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1      $ 1/0.15: light load on the 50 ohm source
XM2      refb    ref     vdd     vdd  sky130_fd_pr__pfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1      $ 2/0.15: balanced edges with XM1
XM3      refi    refb    vss     vss  sky130_fd_pr__nfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1      $ 2/0.15: drives one flop clock and NAND
XM4      refi    refb    vdd     vdd  sky130_fd_pr__pfet_01v8     w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1      $ 4/0.15: balanced edges with XM3
XM5      fbb     fb      vss     vss  sky130_fd_pr__nfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1      $ 1/0.15: copy of XM1 so both paths match
XM6      fbb     fb      vdd     vdd  sky130_fd_pr__pfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1      $ 2/0.15: copy of XM2
XM7      fbi     fbb     vss     vss  sky130_fd_pr__nfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1      $ 2/0.15: copy of XM3
XM8      fbi     fbb     vdd     vdd  sky130_fd_pr__pfet_01v8     w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1      $ 4/0.15: copy of XM4

* ----------------------------------------------------------------------------
* UP flip-flop (D tied high)
* ----------------------------------------------------------------------------
XM10     xu1e    enb     vdd     vdd  sky130_fd_pr__pfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1      $ 2/0.15: precharge stack, three in series
XM11     xu1     rst     xu1e    vdd  sky130_fd_pr__pfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1      $ 2/0.15: precharge stack, three in series
XM12     xu      refi    xu1     vdd  sky130_fd_pr__pfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1      $ 2/0.15: precharge X while the clock is low
XM13     xu      rst     vss     vss  sky130_fd_pr__nfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1      $ 2/0.15: clears X fast, half the reset path
XM14     xu      enb     vss     vss  sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1  $ 0.5/0.15: holds X low while disabled
XM15     yu      refi    vdd     vdd  sky130_fd_pr__pfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1      $ 2/0.15: NAND pull-up, restores Y on reset
XM16     yu      xu      vdd     vdd  sky130_fd_pr__pfet_01v8     w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1      $ 4/0.15: NAND pull-up, ends the pulse
XM17     yu      refi    nu      vss  sky130_fd_pr__nfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1      $ 2/0.15: series pair, fast clock-to-Y fall
XM18     nu      xu      vss     vss  sky130_fd_pr__nfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1      $ 2/0.15: series pair with the clock device

* ----------------------------------------------------------------------------
* UP complementary outputs
* ----------------------------------------------------------------------------
XM19     u1      yu      vss     vss  sky130_fd_pr__nfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1      $ 1/0.15: first stage of the inverting path
XM20     u1      yu      vdd     vdd  sky130_fd_pr__pfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1      $ 2/0.15: balanced edges
XM21     upb     u1      vss     vss  sky130_fd_pr__nfet_01v8     w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1      $ 3/0.15: drives the pump switch gate
XM22     upb     u1      vdd     vdd  sky130_fd_pr__pfet_01v8     w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1    $ 6/0.15: balanced edges into the switch gate
XM23     u2      vdd     yu      vss  sky130_fd_pr__nfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1      $ 1/0.15: pass gate, delay of one inverter
XM24     u2      vss     yu      vdd  sky130_fd_pr__pfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1      $ 2/0.15: pass gate, full swing
XM25     up      u2      vss     vss  sky130_fd_pr__nfet_01v8     w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1      $ 3/0.15: drives the pump switch gate
XM26     up      u2      vdd     vdd  sky130_fd_pr__pfet_01v8     w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1    $ 6/0.15: balanced edges into the switch gate

* ----------------------------------------------------------------------------
* DN flip-flop (D tied high)
* ----------------------------------------------------------------------------
XM30     xd1e    enb     vdd     vdd  sky130_fd_pr__pfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1      $ 2/0.15: as in the UP flop
XM31     xd1     rst     xd1e    vdd  sky130_fd_pr__pfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1      $ 2/0.15: as in the UP flop
XM32     xd      fbi     xd1     vdd  sky130_fd_pr__pfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1      $ 2/0.15: as in the UP flop
XM33     xd      rst     vss     vss  sky130_fd_pr__nfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1      $ 2/0.15: as in the UP flop
XM34     xd      enb     vss     vss  sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1  $ 0.5/0.15: as in the UP flop
XM35     yd      fbi     vdd     vdd  sky130_fd_pr__pfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1      $ 2/0.15: as in the UP flop
XM36     yd      xd      vdd     vdd  sky130_fd_pr__pfet_01v8     w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1      $ 4/0.15: as in the UP flop
XM37     yd      fbi     nd      vss  sky130_fd_pr__nfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1      $ 2/0.15: as in the UP flop
XM38     nd      xd      vss     vss  sky130_fd_pr__nfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1      $ 2/0.15: as in the UP flop

* ----------------------------------------------------------------------------
* DN complementary outputs
* ----------------------------------------------------------------------------
XM39     d1      yd      vss     vss  sky130_fd_pr__nfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1      $ 1/0.15: as in the UP outputs
XM40     d1      yd      vdd     vdd  sky130_fd_pr__pfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1      $ 2/0.15: as in the UP outputs
XM41     dnb     d1      vss     vss  sky130_fd_pr__nfet_01v8     w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1      $ 3/0.15: as in the UP outputs
XM42     dnb     d1      vdd     vdd  sky130_fd_pr__pfet_01v8     w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1    $ 6/0.15: as in the UP outputs
XM43     d2      vdd     yd      vss  sky130_fd_pr__nfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1      $ 1/0.15: as in the UP outputs
XM44     d2      vss     yd      vdd  sky130_fd_pr__pfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1      $ 2/0.15: as in the UP outputs
XM45     dn      d2      vss     vss  sky130_fd_pr__nfet_01v8     w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1      $ 3/0.15: as in the UP outputs
XM46     dn      d2      vdd     vdd  sky130_fd_pr__pfet_01v8     w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1    $ 6/0.15: as in the UP outputs

* ----------------------------------------------------------------------------
* Reset and enable
* ----------------------------------------------------------------------------
XM50     rst     yu      vss     vss  sky130_fd_pr__nfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1      $ 2/0.15: NOR of the active-low flop nodes
XM51     rst     yd      vss     vss  sky130_fd_pr__nfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1      $ 2/0.15: NOR of the active-low flop nodes
XM52     nor1    yu      vdd     vdd  sky130_fd_pr__pfet_01v8     w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1    $ 6/0.15: series pull-up, sets the reset delay
XM53     rst     yd      nor1    vdd  sky130_fd_pr__pfet_01v8     w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1    $ 6/0.15: series pull-up, sets the reset delay
XM54     enb     en      vss     vss  sky130_fd_pr__nfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1      $ 1/0.15: static enable inverter
XM55     enb     en      vdd     vdd  sky130_fd_pr__pfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1      $ 2/0.15: static enable inverter

.ends pfd
