* ============================================================================
* div4.spice : last divide-by-2, enable hold and fabric driver
* ============================================================================

.subckt div4_inverter in out vdd vss wp=2 wn=1
XMp     out   in   vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ wp/0.15: twice the nfet for equal edges
XMn     out   in   vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ wn/0.15: set by the load
.ends div4_inverter

.subckt div4_transmission d g gb out vdd vss
XMn     d     g    out  vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.2 as=0.2 pd=1.98 ps=1.98 $ 0.7/0.15: passes a 2.42 GHz clock at ss, -40 C
XMp     d     gb   out  vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.2 as=0.2 pd=1.98 ps=1.98 $ 0.7/0.15: as its pair
.ends div4_transmission

* ----------------------------------------------------------------------------
* Static flip-flop with clear, rising edge of ck
* ----------------------------------------------------------------------------
* ck and ckb come from the caller so that every flop on the clock sees the
* same two phases. rst_n low forces mb and sf high, so s and q are cleared in
* either clock phase and no device fights another.
.subckt div4_flop d ck ckb rst_n q vdd vss

* master, open while ck is low
Xtm     d     ckb  ck   m    vdd vss div4_transmission
XMmp    mb    m     vdd  vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1/0.15: NAND pull-up, as in the toggle
XMmrp   mb    rst_n vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 0.42/0.15: clear only, nothing pulls against it
XMmn    mb    m     mmid vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1/0.15: stacked, twice an inverter's 0.5 for the same fall
XMmrn   mmid  rst_n vss  vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1/0.15: as its stack partner
Xm2     mb    mf   vdd vss div4_inverter wp=0.42 wn=0.42
Xtmf    mf    ck   ckb  m    vdd vss div4_transmission

* slave, open while ck is high
Xts     mb    ck   ckb  s    vdd vss div4_transmission
Xs1     s     q    vdd vss div4_inverter wp=1 wn=0.5
XMsp    sf    q     vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 0.42/0.15: keeper, its pass gate is clocked
XMsrp   sf    rst_n vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 0.42/0.15: clear only
XMsn    sf    q     smid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 0.42/0.15: a slow keeper is enough
XMsrn   smid  rst_n vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 0.42/0.15: as its stack partner
Xtsf    sf    ckb  ck   s    vdd vss div4_transmission
.ends div4_flop

* ----------------------------------------------------------------------------
* Toggle flip-flop with hold, rising edge of ck
* ----------------------------------------------------------------------------
* The enable gate takes the place of the master inverter, so the toggle loop
* holds one pass gate and one gate in each half period. en must move only
* while ck is low, since the slave passes mb straight on while ck is high.
* The clear is one nfet beside the slave's gate, so the loop carries only its
* drain. It pulls q low against the slave's pfet until the feedback turns s
* high, and en low keeps mb high meanwhile.
.subckt div4_toggle ck ckb en rst q qb vdd vss

* master, open while ck is low, forced to mb = 1 while en is low
Xtm     sf    ckb  ck   m    vdd vss div4_transmission
XMap    mb    m    vdd  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1/0.15: NAND pull-up
XMbp    mb    en   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 0.42/0.15: weak, so a low en hardly speeds the fall of q
XMan    mb    m    mid  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1/0.15: stacked pull-down, as fast as one pfet
XMbn    mid   en   vss  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1/0.15: as its stack partner
Xm2     mb    mf   vdd vss div4_inverter wp=0.42 wn=0.42
Xtmf    mf    ck   ckb  m    vdd vss div4_transmission

* slave, open while ck is high
Xts     mb    ck   ckb  s    vdd vss div4_transmission
Xs1     s     q    vdd vss div4_inverter wp=1 wn=0.5
XMclr   q     rst  vss  vss sky130_fd_pr__nfet_01v8_lvt w=0.7 l=0.15 ad=0.2 as=0.2 pd=1.98 ps=1.98 $ lvt 0.7/0.15: holds q at 0.33 V against Xs1 at ss, 125 C (0.41 V at fs), Xs2 turns at 0.9 V
Xs2     q     sf   vdd vss div4_inverter wp=1 wn=0.5
Xtsf    sf    ckb  ck   s    vdd vss div4_transmission
Xqb     q     qb   vdd vss div4_inverter wp=1 wn=0.5
.ends div4_toggle

* ----------------------------------------------------------------------------
* Divider
* ----------------------------------------------------------------------------
.subckt div4 in en rst_n clk_out vdd vss

* clock phases
Xckb    in    ckb  vdd vss div4_inverter wp=2 wn=1
Xck     ckb   ck   vdd vss div4_inverter wp=2 wn=1

* power-on clear
* rst_n acts at once, whatever the clock does. It may cut a clk_out pulse
* short, which is harmless because the same net resets the logic on clk_out.
* This pfet and the toggle's clear are lvt. rst then follows a rising supply
* from 0.8 V at ss, -40 C (1.05 V with a standard pfet), and q is cleared
* before the fabric driver can lift clk_out on a fast ramp.
XMrstp  rst   rst_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt 0.42/0.35: shortest lvt length, drives one gate
XMrstn  rst   rst_n vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 0.42/0.15: holds the clear off

* enable synchroniser
* Both flops take the falling edge, so en2 settles while the toggle's slave
* is closed.
Xsync1  en    ckb  ck   rst_n en1  vdd vss div4_flop
Xsync2  en1   ckb  ck   rst_n en2  vdd vss div4_flop

* divide-by-2
Xtoggle ck    ckb  en2  rst  q    qb   vdd vss div4_toggle

* equal-path stage
* Both flop outputs drive one chain each, and weak cross-coupled inverters
* tie the chains, so each crossing lands midway between a rising and a
* falling edge whichever way q moves.
Xap1    q     a1   vdd vss div4_inverter wp=2 wn=1
Xbp1    qb    b1   vdd vss div4_inverter wp=2 wn=1
Xtab1   a1    b1   vdd vss div4_inverter wp=1 wn=0.5
Xtba1   b1    a1   vdd vss div4_inverter wp=1 wn=0.5
Xap2    a1    a2   vdd vss div4_inverter wp=4 wn=2
Xbp2    b1    b2   vdd vss div4_inverter wp=4 wn=2
Xtab2   a2    b2   vdd vss div4_inverter wp=2 wn=1
Xtba2   b2    a2   vdd vss div4_inverter wp=2 wn=1

* fabric driver
Xdrive1 a2    d1      vdd vss div4_inverter wp=6  wn=2.25 $ 6/2.25: fan-out 3 into the last stage
Xdummy1 b2    e1      vdd vss div4_inverter wp=6  wn=2.25 $ 6/2.25: loads b2 as d1 loads a2
Xdrive2 d1    clk_out vdd vss div4_inverter wp=18 wn=6.75 $ 18/6.75: 56 and 50 ps edges into 100 fF at tt
Cw_out  clk_out vss 10f $ est. wire
.ends div4
