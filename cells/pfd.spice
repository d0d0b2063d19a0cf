* ============================================================================
* pfd.spice : phase-frequency detector, TSPC flops, delayed reset
* ============================================================================

.subckt pfd ref fb en up upb dn dnb vdd vss

* ----------------------------------------------------------------------------
* Input buffers
* ----------------------------------------------------------------------------
XM1    refb         ref          vss          vss  sky130_fd_pr__nfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1           $ 1/0.15: light load on the 50 ohm source
XM2    refb         ref          vdd          vdd  sky130_fd_pr__pfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1           $ 2/0.15: balanced edges with XM1
XM3    refi         refb         vss          vss  sky130_fd_pr__nfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1           $ 2/0.15: drives one flop clock and NAND
XM4    refi         refb         vdd          vdd  sky130_fd_pr__pfet_01v8     w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1           $ 4/0.15: balanced edges with XM3
XM5    fbb          fb           vss          vss  sky130_fd_pr__nfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1           $ 1/0.15: copy of XM1 so both paths match
XM6    fbb          fb           vdd          vdd  sky130_fd_pr__pfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1           $ 2/0.15: copy of XM2
XM7    fbi          fbb          vss          vss  sky130_fd_pr__nfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1           $ 2/0.15: copy of XM3
XM8    fbi          fbb          vdd          vdd  sky130_fd_pr__pfet_01v8     w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1           $ 4/0.15: copy of XM4

* ----------------------------------------------------------------------------
* UP flip-flop (D tied high)
* ----------------------------------------------------------------------------
XM10   xu1e         enb          vdd          vdd  sky130_fd_pr__pfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1           $ 2/0.15: precharge stack, three in series
XM11   xu1          rst          xu1e         vdd  sky130_fd_pr__pfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1           $ 2/0.15: precharge stack, three in series
XM12   xu           refi         xu1          vdd  sky130_fd_pr__pfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1           $ 2/0.15: precharge X while the clock is low
XM13   xu           rst          vss          vss  sky130_fd_pr__nfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1           $ 2/0.15: clears X fast, half the reset path
XM14   xu           enb          vss          vss  sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1       $ 0.5/0.15: holds X low while disabled
XM15   yu           refi         vdd          vdd  sky130_fd_pr__pfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1           $ 2/0.15: NAND pull-up, restores Y on reset
XM16   yu           xu           vdd          vdd  sky130_fd_pr__pfet_01v8     w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1           $ 4/0.15: NAND pull-up, ends the pulse
XM17   yu           refi         nu           vss  sky130_fd_pr__nfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1           $ 2/0.15: series pair, fast clock-to-Y fall
XM18   nu           xu           vss          vss  sky130_fd_pr__nfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1           $ 2/0.15: series pair with the clock device

* ----------------------------------------------------------------------------
* UP outputs, make before break
* ----------------------------------------------------------------------------
* The on-branch gates (upb, dn) switch on fast and off slowly, so each
* switch pair makes before it breaks and the steered current never stops.
* The edges of up and dnb set the current window. The slow dnb fall is
* sized so that UP and DN charge balance across the vctrl window.
XM19   up_inverted  yu           vss          vss  sky130_fd_pr__nfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1           $ 2/0.15: pre-driver, inverting path
XM20   up_inverted  yu           vdd          vdd  sky130_fd_pr__pfet_01v8     w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1           $ 4/0.15: pre-driver, inverting path
XM21   up_passed    vdd          yu           vss  sky130_fd_pr__nfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1           $ 2/0.15: pass gate, later than the pre-driver
XM22   up_passed    vss          yu           vdd  sky130_fd_pr__pfet_01v8     w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1           $ 4/0.15: pass gate, later than the pre-driver
XM23   upb          up_inverted  vss          vss  sky130_fd_pr__nfet_01v8     w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1        $ 12/0.15: fast fall turns the on-branch pfet on
XM24   upb          up_inverted  vdd          vdd  sky130_fd_pr__pfet_01v8     w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1         $ 6/0.15: slow rise keeps it on past the off branch
XM25   up           up_passed    vss          vss  sky130_fd_pr__nfet_01v8     w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1        $ 12/0.15: fast fall turns the off-branch pfet back on
XM26   up           up_passed    vdd          vdd  sky130_fd_pr__pfet_01v8     w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 nf=1        $ 24/0.15: rise starts the UP window

* ----------------------------------------------------------------------------
* DN flip-flop (D tied high)
* ----------------------------------------------------------------------------
XM50   xd1e         enb          vdd          vdd  sky130_fd_pr__pfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1           $ 2/0.15: as in the UP flop
XM51   xd1          rst          xd1e         vdd  sky130_fd_pr__pfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1           $ 2/0.15: as in the UP flop
XM52   xd           fbi          xd1          vdd  sky130_fd_pr__pfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1           $ 2/0.15: as in the UP flop
XM53   xd           rst          vss          vss  sky130_fd_pr__nfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1           $ 2/0.15: as in the UP flop
XM54   xd           enb          vss          vss  sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1       $ 0.5/0.15: as in the UP flop
XM55   yd           fbi          vdd          vdd  sky130_fd_pr__pfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1           $ 2/0.15: as in the UP flop
XM56   yd           xd           vdd          vdd  sky130_fd_pr__pfet_01v8     w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1           $ 4/0.15: as in the UP flop
XM57   yd           fbi          nd           vss  sky130_fd_pr__nfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1           $ 2/0.15: as in the UP flop
XM58   nd           xd           vss          vss  sky130_fd_pr__nfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1           $ 2/0.15: as in the UP flop

* ----------------------------------------------------------------------------
* DN outputs, make before break
* ----------------------------------------------------------------------------
XM59   dn_inverted  yd           vss          vss  sky130_fd_pr__nfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1           $ 2/0.15: as in UP, pre-driver, inverting path
XM60   dn_inverted  yd           vdd          vdd  sky130_fd_pr__pfet_01v8     w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1           $ 4/0.15: as in UP, pre-driver, inverting path
XM61   dn_passed    vdd          yd           vss  sky130_fd_pr__nfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1           $ 2/0.15: pass gate, delay of the pre-driver
XM62   dn_passed    vss          yd           vdd  sky130_fd_pr__pfet_01v8     w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1           $ 4/0.15: pass gate, delay of the pre-driver
XM63   dnb          dn_inverted  vss          vss  sky130_fd_pr__nfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1           $ 2/0.15: slow fall starts the DN window, balances UP
XM64   dnb          dn_inverted  vdd          vdd  sky130_fd_pr__pfet_01v8     w=17 l=0.15 ad=4.93 as=4.93 pd=34.58 ps=34.58 nf=1        $ 17/0.15: fast rise turns the off-branch nfet back on
XM65   dn           dn_passed    vss          vss  sky130_fd_pr__nfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1           $ 2/0.15: slow fall keeps it on past the off branch
XM66   dn           dn_passed    vdd          vdd  sky130_fd_pr__pfet_01v8     w=17 l=0.15 ad=4.93 as=4.93 pd=34.58 ps=34.58 nf=1        $ 17/0.15: fast rise turns the on-branch nfet on

* ----------------------------------------------------------------------------
* Reset and enable
* ----------------------------------------------------------------------------
XM90   both         yu           vss          vss  sky130_fd_pr__nfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1           $ 2/0.15: NOR of the active-low flop nodes
XM91   both         yd           vss          vss  sky130_fd_pr__nfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1           $ 2/0.15: NOR of the active-low flop nodes
XM92   nor1         yu           vdd          vdd  sky130_fd_pr__pfet_01v8     w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1         $ 6/0.15: series pull-up of the reset NOR
XM93   both         yd           nor1         vdd  sky130_fd_pr__pfet_01v8     w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1         $ 6/0.15: series pull-up of the reset NOR
XM96   bothb        both         vss          vss  sky130_fd_pr__nfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1           $ 1/0.15: reset delay, sets the on-time
XM97   bothb        both         vdd          vdd  sky130_fd_pr__pfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1           $ 2/0.15: reset delay, sets the on-time
XM98   rst          bothb        vss          vss  sky130_fd_pr__nfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1           $ 2/0.15: reset delay, drives four flop gates
XM99   rst          bothb        vdd          vdd  sky130_fd_pr__pfet_01v8     w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1           $ 4/0.15: reset delay, drives four flop gates
XM94   enb          en           vss          vss  sky130_fd_pr__nfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1           $ 1/0.15: static enable inverter
XM95   enb          en           vdd          vdd  sky130_fd_pr__pfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1           $ 2/0.15: static enable inverter

.ends pfd
