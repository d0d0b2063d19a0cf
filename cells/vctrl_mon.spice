* ============================================================================
* vctrl_mon.spice : clocked window comparator on the control voltage
* ============================================================================

.subckt vctrl_mon vctrl tap_lo tap_hi ref in_window vdd vss

* ----------------------------------------------------------------------------
* Input filters
* ----------------------------------------------------------------------------
* Every comparator input sits behind its own 200 kohm and 0.25 pF. The kick
* of each decision lands on the local capacitor and reaches the loop filter
* slowly, under a tenth of the charge per half cycle that a bare pair draws.
* Equal networks on both sides of each comparator keep the kicks common-mode.
XR1   vctrl   vctrl_hi  vss  sky130_fd_pr__res_xhigh_po  w=0.35 l=27     $ 27/0.35: 200 kohm, tau 50 ns with XC1
XC1   vctrl_hi  vss          sky130_fd_pr__cap_mim_m3_1  w=11.2 l=11.2   $ 11.2 x 11.2: 0.25 pF, takes the kick of the pair
XR2   tap_hi  tap_hi_f  vss  sky130_fd_pr__res_xhigh_po  w=0.35 l=27     $ as XR1, matches the vctrl side
XC2   tap_hi_f  vss          sky130_fd_pr__cap_mim_m3_1  w=11.2 l=11.2   $ as XC1
XR3   vctrl   vctrl_lo  vss  sky130_fd_pr__res_xhigh_po  w=0.35 l=27     $ as XR1
XC3   vctrl_lo  vss          sky130_fd_pr__cap_mim_m3_1  w=11.2 l=11.2   $ as XC1
XR4   tap_lo  tap_lo_f  vss  sky130_fd_pr__res_xhigh_po  w=0.35 l=27     $ as XR1
XC4   tap_lo_f  vss          sky130_fd_pr__cap_mim_m3_1  w=11.2 l=11.2   $ as XC1

* ----------------------------------------------------------------------------
* Clock buffer
* ----------------------------------------------------------------------------
XM1   refb    ref     vss     vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ 0.84/0.15: light load on ref_clk
XM2   refb    ref     vdd     vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94  $ 1.68/0.15: balanced edges with XM1
XM3   refi    refb    vss     vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1/0.15: drives the lower comparator's clock
XM4   refi    refb    vdd     vdd  sky130_fd_pr__pfet_01v8  w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2/0.15: balanced edges with XM3

* Both comparators decide on the falling edge of ref, so in_window settles
* half a cycle before the logic's rising edge reads it.

* ----------------------------------------------------------------------------
* Upper comparator, nfet StrongARM, below_hi = vctrl < tap_hi
* ----------------------------------------------------------------------------
XM10  hi_tail refb     vss      vss  sky130_fd_pr__nfet_01v8  w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 4/0.15: tail switch, as wide as the pair
XM11  hi_x1   tap_hi_f hi_tail  vss  sky130_fd_pr__nfet_01v8  w=4    l=0.5  ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 4/0.5: input, 2 um2 against Vt spread, small kick
XM12  hi_x2   vctrl_hi hi_tail  vss  sky130_fd_pr__nfet_01v8  w=4    l=0.5  ad=1.16 as=1.16 pd=8.58 ps=8.58   $ as XM11
XM13  hi_on   hi_op    hi_x1    vss  sky130_fd_pr__nfet_01v8  w=2    l=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 2/0.5: latch nfet, long so its Vt spread stays small
XM14  hi_op   hi_on    hi_x2    vss  sky130_fd_pr__nfet_01v8  w=2    l=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58   $ as XM13
XM15  hi_on   hi_op    vdd      vdd  sky130_fd_pr__pfet_01v8  w=2    l=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 2/0.5: latch pfet, long so its Vt spread stays small
XM16  hi_op   hi_on    vdd      vdd  sky130_fd_pr__pfet_01v8  w=2    l=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58   $ as XM15
XM17  hi_on   refb     vdd      vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ 0.84/0.15: reset, full swing in half a cycle
XM18  hi_op   refb     vdd      vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ as XM17
XM19  hi_x1   refb     vdd      vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ 0.42/0.15: clears memory on the pair drains
XM20  hi_x2   refb     vdd      vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ as XM19

* Output inverters
* Inverters stand between the StrongARM and its latch because the latch's
* gate load depends on its stored state. Loaded directly, each comparator
* kept its last decision for 20 to 30 mV of input.
XM21  hi_onb  hi_on    vss      vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ 0.42/0.15: equal load whatever the stored state
XM22  hi_onb  hi_on    vdd      vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ 0.84/0.15: balanced edges with XM21
XM23  hi_opb  hi_op    vss      vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ as XM21
XM24  hi_opb  hi_op    vdd      vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ as XM22

* NOR latch, hi_q = 1 while vctrl < tap_hi
XM25  hi_qb   hi_onb   vss      vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ 0.42/0.15: NOR pull-down
XM26  hi_qb   hi_q     vss      vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ 0.42/0.15: NOR pull-down
XM27  hi_qb   hi_onb   hi_p1    vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94  $ 1.68/0.15: two in series
XM28  hi_p1   hi_q     vdd      vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94  $ 1.68/0.15: two in series
XM29  hi_q    hi_opb   vss      vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ as XM25
XM30  hi_q    hi_qb    vss      vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ as XM26
XM31  hi_q    hi_opb   hi_p2    vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94  $ as XM27
XM32  hi_p2   hi_qb    vdd      vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94  $ as XM28

* ----------------------------------------------------------------------------
* Lower comparator, pfet StrongARM, above_lo = vctrl > tap_lo
* ----------------------------------------------------------------------------
* A pfet pair, because an nfet pair has no headroom at VDD/4 when cold.
XM40  lo_tail refi     vdd      vdd  sky130_fd_pr__pfet_01v8  w=8    l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 8/0.15: tail switch, as wide as the pair
XM41  lo_x1   tap_lo_f lo_tail  vdd  sky130_fd_pr__pfet_01v8  w=8    l=0.5  ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 8/0.5: input, twice XM11 for the pfet mobility
XM42  lo_x2   vctrl_lo lo_tail  vdd  sky130_fd_pr__pfet_01v8  w=8    l=0.5  ad=2.32 as=2.32 pd=16.58 ps=16.58  $ as XM41
XM43  lo_on   lo_op    lo_x1    vdd  sky130_fd_pr__pfet_01v8  w=4    l=0.5  ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 4/0.5: latch pfet, long so its Vt spread stays small
XM44  lo_op   lo_on    lo_x2    vdd  sky130_fd_pr__pfet_01v8  w=4    l=0.5  ad=1.16 as=1.16 pd=8.58 ps=8.58   $ as XM43
XM45  lo_on   lo_op    vss      vss  sky130_fd_pr__nfet_01v8  w=2    l=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 2/0.5: latch nfet, long so its Vt spread stays small
XM46  lo_op   lo_on    vss      vss  sky130_fd_pr__nfet_01v8  w=2    l=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58   $ as XM45
XM47  lo_on   refi     vss      vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ 0.42/0.15: reset
XM48  lo_op   refi     vss      vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ as XM47
XM49  lo_x1   refi     vss      vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ 0.42/0.15: clears memory on the pair drains
XM50  lo_x2   refi     vss      vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ as XM49

* Output inverters
XM51  lo_onb  lo_on    vss      vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ 0.42/0.15: equal load whatever the stored state
XM52  lo_onb  lo_on    vdd      vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ 0.84/0.15: balanced edges with XM51
XM53  lo_opb  lo_op    vss      vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ as XM51
XM54  lo_opb  lo_op    vdd      vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ as XM52

* NAND latch, lo_q = 1 while vctrl > tap_lo
XM55  lo_q    lo_onb   vdd      vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ 0.84/0.15: NAND pull-up
XM56  lo_q    lo_qb    vdd      vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ 0.84/0.15: NAND pull-up
XM57  lo_q    lo_onb   lo_n1    vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ 0.84/0.15: two in series
XM58  lo_n1   lo_qb    vss      vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ 0.84/0.15: two in series
XM59  lo_qb   lo_opb   vdd      vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ as XM55
XM60  lo_qb   lo_q     vdd      vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ as XM56
XM61  lo_qb   lo_opb   lo_n2    vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ as XM57
XM62  lo_n2   lo_q     vss      vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ as XM58

* ----------------------------------------------------------------------------
* Window AND
* ----------------------------------------------------------------------------
XM70  window_b hi_q    vdd      vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ 0.84/0.15: NAND pull-up
XM71  window_b lo_q    vdd      vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ 0.84/0.15: NAND pull-up
XM72  window_b hi_q    window_n vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ 0.84/0.15: two in series
XM73  window_n lo_q    vss      vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ 0.84/0.15: two in series
XM74  in_window window_b vss    vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ 0.84/0.15: output to the logic
XM75  in_window window_b vdd    vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94  $ 1.68/0.15: balanced edges with XM74

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Cw_refi  refi  vss  3f    $ est. wire, clock to the lower comparator
Cw_refb  refb  vss  3f    $ est. wire, clock to the upper comparator

.ends vctrl_mon
