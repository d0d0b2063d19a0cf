* ============================================================================
* div4.spice : divide-by-4 with glitch-free enable and fabric driver
* ============================================================================

.subckt div4_inverter in out vdd vss wp=2 wn=1
XMp     out   in   vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ wp/0.15: twice the nfet for equal edges
XMn     out   in   vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ wn/0.15: set by the load
.ends div4_inverter

* ----------------------------------------------------------------------------
* TSPC divide-by-2, rising edge
* ----------------------------------------------------------------------------
* The state node is dynamic while clk is low. It is refreshed every cycle,
* so no keeper is fitted and the stage stays fast. The nfets are lvt, since
* the standard device stops the first stage short of 4.84 GHz.
.subckt div4_toggle clk out vdd vss
XMp1    x     state vdd  vdd sky130_fd_pr__pfet_01v8 w=3   l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3/0.15: charges a within a quarter period at 4.84 GHz
XMp2    a     clk  x    vdd sky130_fd_pr__pfet_01v8 w=3   l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3/0.15: in series with the data pfet
XMn1    a     state vss  vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt 1/0.15: discharges a while clk is high
XMp3    b     clk  vdd  vdd sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2/0.15: precharge of b
XMn2    b     a    y    vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt 2/0.15: evaluates b in the first quarter period
XMn3    y     clk  vss  vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt 2/0.15: as the evaluate device
XMp4    state b    vdd  vdd sky130_fd_pr__pfet_01v8 w=3   l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3/0.15: drives the state node and the buffer
XMn4    state clk  z    vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt 2/0.15: stacked pull-down of the state node
XMn5    z     b    vss  vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt 2/0.15: as its stack partner
Xbuffer state out  vdd vss div4_inverter wp=2 wn=1
.ends div4_toggle

* ----------------------------------------------------------------------------
* Static flip-flop, falling edge
* ----------------------------------------------------------------------------
.subckt div4_transmission d g gb out vdd vss
XMn     d     g    out  vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5/0.15: minimum switch at 1 GHz
XMp     d     gb   out  vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5/0.15: minimum switch at 1 GHz
.ends div4_transmission

.subckt div4_flop d clk q vdd vss
Xclkb   clk   clkb vdd vss div4_inverter wp=1 wn=0.5
Xclkd   clkb  clkd vdd vss div4_inverter wp=1 wn=0.5
* master open while clk is high
Xtm     d     clkd clkb m   vdd vss div4_transmission
Xm1     m     mb   vdd vss div4_inverter wp=1 wn=0.5
Xm2     mb    mf   vdd vss div4_inverter wp=0.42 wn=0.42
Xtmf    mf    clkb clkd m   vdd vss div4_transmission
* slave open while clk is low
Xts     mb    clkb clkd s   vdd vss div4_transmission
Xs1     s     q    vdd vss div4_inverter wp=1 wn=0.5
Xs2     q     sf   vdd vss div4_inverter wp=0.42 wn=0.42
Xtsf    sf    clkd clkb s   vdd vss div4_transmission
.ends div4_flop

* ----------------------------------------------------------------------------
* Divider
* ----------------------------------------------------------------------------
.subckt div4 in en clk_out vdd vss

* divide chain
Xfirst   in    q2   vdd vss div4_toggle
Xsecond  q2    q4   vdd vss div4_toggle

* enable resynchronisation
* Both flops take the falling edge of q4, so en_sync moves only while q4 is
* low and the gate below never cuts a pulse short.
Xsync1   en    q4   en1  vdd vss div4_flop
Xsync2   en1   q4   en2  vdd vss div4_flop

* gate and fabric driver
XMgp1   gate  q4   vdd  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1/0.15: NAND pull-up, drives the first driver stage
XMgp2   gate  en2  vdd  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1/0.15: as its pair
XMgn1   gate  q4   mid  vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2/0.15: stacked pull-down, balanced against one pfet
XMgn2   mid   en2  vss  vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2/0.15: as its stack partner
Xdrive1  gate  d1   vdd vss div4_inverter wp=4  wn=2
Xdrive2  d1    d2   vdd vss div4_inverter wp=12 wn=6
Xdrive3  d2    clk_out vdd vss div4_inverter wp=36 wn=18
Cw_out   clk_out vss 10f $ est. wire
.ends div4
