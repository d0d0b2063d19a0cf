* ============================================================================
* prescaler.spice : CML divide-by-2/3 with CMOS output
* ============================================================================

* ----------------------------------------------------------------------------
* CML latch, transparent while ckp is high
* ----------------------------------------------------------------------------
.subckt prescaler_latch ckp ckn dp dn outp outn bias vdd vss
XMtail  tail  bias vss  vss sky130_fd_pr__nfet_01v8 w=20 l=0.5  ad=5.8  as=5.8  pd=40.58 ps=40.58 $ 20/0.5: 0.48 mA, 20x the 24 uA bias diode
XMtrack track ckp  tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9  as=2.9  pd=20.58 ps=20.58 $ 10/0.15: full steering on 0.4 V of clock
XMhold  hold  ckn  tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9  as=2.9  pd=20.58 ps=20.58 $ 10/0.15: matches the track switch
XMdp    outn  dp   track vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 8/0.15: 0.2 V overdrive, source kept above the switch
XMdn    outp  dn   track vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 8/0.15: as its pair
XMxp    outn  outp hold vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10/0.15: holds its state at 2 GHz at ff, 125 C, where 6 um lets it fade
XMxn    outp  outn hold vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10/0.15: as its pair
XRp     vdd   outp vss sky130_fd_pr__res_high_po w=1.41 l=3.5 $ 1.08 kohm: 0.52 V swing at 0.48 mA
XRn     vdd   outn vss sky130_fd_pr__res_high_po w=1.41 l=3.5 $ 1.08 kohm: as its pair
.ends prescaler_latch

* ----------------------------------------------------------------------------
* CML latch with its output 0.25 V lower
* ----------------------------------------------------------------------------
* A shared resistor drops both loads, so Q2 can sit in the middle of the
* modulus branch, under the retimed mc.
.subckt prescaler_low_latch ckp ckn dp dn outp outn bias vdd vss
XMtail  tail  bias vss  vss sky130_fd_pr__nfet_01v8 w=20 l=0.5  ad=5.8  as=5.8  pd=40.58 ps=40.58 $ 20/0.5: 0.48 mA, 20x the 24 uA bias diode
XMtrack track ckp  tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9  as=2.9  pd=20.58 ps=20.58 $ 10/0.15: full steering on 0.4 V of clock
XMhold  hold  ckn  tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9  as=2.9  pd=20.58 ps=20.58 $ 10/0.15: matches the track switch
XMdp    outn  dp   track vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 8/0.15: 0.2 V overdrive, source kept above the switch
XMdn    outp  dn   track vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 8/0.15: as its pair
XMxp    outn  outp hold vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10/0.15: holds its state at 2 GHz at ff, 125 C, where 6 um lets it fade
XMxn    outp  outn hold vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10/0.15: as its pair
XRcm    vdd   top  vss sky130_fd_pr__res_high_po w=2.85 l=3.5 $ 0.6 kohm: 0.29 V at 0.48 mA
XRp     top   outp vss sky130_fd_pr__res_high_po w=1.41 l=3.5 $ 1.08 kohm: 0.52 V swing at 0.48 mA
XRn     top   outn vss sky130_fd_pr__res_high_po w=1.41 l=3.5 $ 1.08 kohm: as its pair
.ends prescaler_low_latch

* ----------------------------------------------------------------------------
* Modulus retiming latch, transparent while ckp and Q1 are both high
* ----------------------------------------------------------------------------
* It opens only in the second half of the Q1-high state and closes on the
* input edge that ends it, half a period before the first latch decides.
* d and db swing rail to rail, so the data pair sits at the top.
.subckt prescaler_mc_latch ckp ckn q1p q1n d db outp outn bias vdd vss
XMtail  tail  bias vss  vss sky130_fd_pr__nfet_01v8 w=10 l=0.5  ad=2.9  as=2.9  pd=20.58 ps=20.58 $ 10/0.5: 0.24 mA, 10x the bias diode
XMclock clock ckp  tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9  as=2.9  pd=20.58 ps=20.58 $ 10/0.15: wide, so its drain leaves room for two levels
XMholdc hold  ckn  tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9  as=2.9  pd=20.58 ps=20.58 $ 10/0.15: matches the clock switch
XMtrack track q1p  clock vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10/0.15: switch in triode, 0.1 V at 0.24 mA
XMholdq hold  q1n  clock vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10/0.15: matches the Q1 switch
XMdp    outn  d    track vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4/0.15: rail-to-rail gate, light load on the counters
XMdn    outp  db   track vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4/0.15: as its pair
XMxp    outn  outp hold vss sky130_fd_pr__nfet_01v8 w=4 l=0.15  ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4/0.15: loop gain 2 at 0.24 mA
XMxn    outp  outn hold vss sky130_fd_pr__nfet_01v8 w=4 l=0.15  ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4/0.15: as its pair
XRp     vdd   outp vss sky130_fd_pr__res_high_po w=0.69 l=3.5 $ 2.2 kohm: 0.52 V swing at 0.24 mA
XRn     vdd   outn vss sky130_fd_pr__res_high_po w=0.69 l=3.5 $ 2.2 kohm: as its pair
.ends prescaler_mc_latch

* ----------------------------------------------------------------------------
* CML latch with the modulus gate, D = not(Q1 or (Q2 and mc))
* ----------------------------------------------------------------------------
* The modulus branch has its own tail and adds 1.5 times the Q1 current to
* outp while Q2 and the retimed mc are high. It therefore outvotes Q1 low by
* half the swing, and the hold phase restores the rest. Its tail always
* runs and the inputs only steer it, so the branch answers within one
* switch delay. Q2 comes from the lowered latch to leave the retimed mc
* room at the top.
.subckt prescaler_gate_latch ckp ckn q1p q1n q2p q2n mcp mcn outp outn bias vdd vss
XMtail  tail  bias vss  vss sky130_fd_pr__nfet_01v8 w=20 l=0.5  ad=5.8  as=5.8  pd=40.58 ps=40.58 $ 20/0.5: 0.48 mA, 20x the 24 uA bias diode
XMtrack track ckp  tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9  as=2.9  pd=20.58 ps=20.58 $ 10/0.15: full steering on 0.4 V of clock
XMhold  hold  ckn  tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9  as=2.9  pd=20.58 ps=20.58 $ 10/0.15: matches the track switch
XMq1p   outp  q1p  track vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 8/0.15: Q1 high sets D low
XMq1n   outn  q1n  track vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 8/0.15: Q1 low sets D high
XMxp    outn  outp hold vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10/0.15: holds its state at 2 GHz at ff, 125 C, where 6 um lets it fade
XMxn    outp  outn hold vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10/0.15: as its pair
XRp     vdd   outp vss sky130_fd_pr__res_high_po w=1.41 l=3.5 $ 1.08 kohm: 0.52 V swing at 0.48 mA
XRn     vdd   outn vss sky130_fd_pr__res_high_po w=1.41 l=3.5 $ 1.08 kohm: as its pair
* modulus branch
XMtailm   steer bias vss  vss sky130_fd_pr__nfet_01v8 w=30 l=0.5  ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 30/0.5: 0.72 mA, 1.5 times the Q1 branch
XMtrackm  trackm ckp steer vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 15/0.15: as the track switch at 1.5 times the current
XMholdm   vdd   ckn  steer vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 15/0.15: dumps the branch during hold
XMq2p     gated q2p  trackm vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 16/0.15: Q2 high passes the branch up
XMq2n     vdd   q2n  trackm vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 16/0.15: Q2 low dumps the branch
XMmcp     outp  mcp  gated vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 16/0.15: retimed mc high pulls D low
XMmcn     vdd   mcn  gated vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 16/0.15: retimed mc low dumps the branch
.ends prescaler_gate_latch

* ----------------------------------------------------------------------------
* Self-biased inverter stage for CML-to-CMOS conversion
* ----------------------------------------------------------------------------
.subckt prescaler_input_inverter in out vdd vss
XCin    in    gate sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ 72 fF: 85% of the swing reaches the gate
XRfb    gate  out  vss sky130_fd_pr__res_high_po w=0.35 l=20 $ 20 kohm: bias at the trip point, corner below 200 MHz
XMp     out   gate vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3/0.15: trip point near mid-rail with the nfet
XMn     out   gate vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 1.5/0.15: gain 6 at the trip point
.ends prescaler_input_inverter

.subckt prescaler_inverter in out vdd vss wp=2 wn=1
XMp     out   in   vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ wp/0.15: twice the nfet for equal edges
XMn     out   in   vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ wn/0.15: set by the load
.ends prescaler_inverter

* ----------------------------------------------------------------------------
* TSPC flop for the modulus input, rising edge
* ----------------------------------------------------------------------------
.subckt prescaler_flop d clk q qb vdd vss
XMp1 x    d   vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2/0.15: charges a within a quarter period
XMp2 a    clk x   vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1/0.15: in series with the data pfet, light on b1
XMn1 a    d   vss vss sky130_fd_pr__nfet_01v8_lvt w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ lvt 0.7/0.15: discharges a
XMp3 b    clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1/0.15: precharge of b, light on b1
XMn2 b    a   y   vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ lvt 3/0.15: discharges b early in the high phase
XMn3 y    clk vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt 2/0.15: evaluate device, light on b1
XMp4 qb   b   vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4/0.15: drives the latch input pair and inverter
XMn4 qb   clk z   vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ lvt 1.5/0.15: stacked pull-down, light on b1
XMn5 z    b   vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt 2/0.15: as its stack partner
Xout qb   q   vdd vss prescaler_inverter wp=2 wn=1
XMkp qb   q   vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 0.42/0.5: weak keeper, a tenth of the drive
XMkn qb   q   vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ lvt 0.42/0.5: weak keeper, a tenth of the drive
.ends prescaler_flop

* ----------------------------------------------------------------------------
* Prescaler
* ----------------------------------------------------------------------------
.subckt prescaler inp inn mc out ib vdd vss

* bias
XMdiode ib    ib   vss  vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1/0.5: 24 uA reference diode from the replica, tails are multiples

* clock coupling
* The buffer's common mode sits 0.25 V below vdd, which leaves the clock
* switches no room to turn off, so the clock is AC-coupled and re-biased
* to about 2/3 of vdd.
XRtop   vdd   vcm  vss  sky130_fd_pr__res_high_po w=0.35 l=14 $ 14 kohm: 40 uA divider with the bottom leg
XRbot   vcm   vss  vss  sky130_fd_pr__res_high_po w=0.35 l=32 $ 31 kohm: sets vcm at 0.69 vdd
XCvcm   vcm   vss  sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF: holds vcm against clock feedthrough
XCinp   inp   ckp  sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 290 fF: 3.5x the clock gate load
XCinn   inn   ckn  sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 290 fF: as its pair
XRckp   vcm   ckp  vss  sky130_fd_pr__res_high_po w=0.35 l=4 $ 4.5 kohm: coupling corner near 120 MHz
XRckn   vcm   ckn  vss  sky130_fd_pr__res_high_po w=0.35 l=4 $ 4.5 kohm: as its pair

* modulus retiming
* The counters hold mc through the high phase of the counter clock. The
* flop takes it as the clock falls, from b1 ahead of the output stage, and
* the CML latch takes the flop at the end of the next Q1-high state. The
* flop output thus has a whole output cycle, less half an input period and
* the converter delay, to reach the latch.
Xmcflop  mc   b1   mcl  mclb vdd vss prescaler_flop
Xretime  ckp ckn q1p q1n mcl mclb mrp mrn ib vdd vss prescaler_mc_latch

* divide-by-2/3 core
Xmaster1 ckp ckn q1p q1n q2p q2n mrp mrn m1p m1n ib vdd vss prescaler_gate_latch
Xslave1  ckn ckp m1p m1n q1p q1n ib vdd vss prescaler_latch
Xmaster2 ckp ckn q1p q1n m2p m2n ib vdd vss prescaler_latch
Xslave2  ckn ckp m2p m2n q2p q2n ib vdd vss prescaler_low_latch

* CMOS output
* DC-coupled on purpose. An AC-coupled stage lets its bias wander with the
* duty cycle of the divide-by-3 cycles and moves the counter clock edges by
* up to a whole input period.
XMctail  ctail ib   vss  vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 40/0.5: 40x the bias diode, passes the short Q1 high of a divide-by-3 at ss, 125 C
XMcinp   mirror q1p ctail vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10/0.15: switches the larger tail on 0.4 V of Q1
XMcinn   cout  q1n  ctail vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10/0.15: as its pair
XMcdiode mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ lvt 32/0.35: 0.8 V at ss, -40 C leaves the pair out of triode
XMcmir   cout  mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ lvt 20/0.35: 5/8 of the diode, keeps the duty near 50%
* The mirror is lvt because a standard pfet diode needs 1.15 V at ss,
* -40 C. The input pair then sits in triode, and cout never reaches the
* trip point of stage 2. Stage 2 trips above mid-rail, since a balanced
* stage leaves the gated counter clock a short low phase at ss, and a
* higher trip point turns the one-cycle high after a divide-by-3 into a
* runt that the counters miss at ss, 125 C.
XMs2p    b1    cout vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ lvt 6/0.35: charges b1 within the short low of cout at ss, -40 C
XMs2n    b1    cout vss  vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4/0.15: trip point above mid-rail, 166 and 170 ps for the low of a divide-by-2 and the high after a divide-by-3 at ss, 125 C
Xstage3  b1   out vdd vss prescaler_inverter wp=18 wn=9
Cw_out   out  vss  5f $ est. wire
.ends prescaler
