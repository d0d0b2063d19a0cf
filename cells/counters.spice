* ============================================================================
* counters.spice : TSPC program and swallow counters with freeze
* ============================================================================

* ----------------------------------------------------------------------------
* Gates
* ----------------------------------------------------------------------------
* Every nfet here is lvt. With the standard device the counters stop near
* 2.3 GHz at ss and 125 C, short of the 2.42 GHz the prescaler gives.
.subckt counters_inverter a y vdd vss wp=1 wn=0.5
XMp  y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ wp/0.15: twice the nfet for equal edges
XMn  y a vss vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ wn/0.15: set by the load
.ends counters_inverter

.subckt counters_nand2 a b y vdd vss
XMpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2/0.15: one pull-up on, as a 2/1 inverter
XMpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2/0.15: as its pair
XMna y a m   vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2/0.15: two in series, twice the inverter nfet
XMnb m b vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2/0.15: as its stack partner
.ends counters_nand2

.subckt counters_nand2_strong a b y vdd vss
XMpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 6/0.15: drives the 36 um clock driver in 40 ps
XMpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 6/0.15: as its pair
XMna y a m   vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 6/0.15: two in series, matched to the pull-up
XMnb m b vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 6/0.15: as its stack partner
.ends counters_nand2_strong

.subckt counters_nand3 a b c y vdd vss
XMpa y a  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2/0.15: one pull-up on, as a 2/1 inverter
XMpb y b  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2/0.15: as its pair
XMpc y c  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2/0.15: as its pair
XMna y a  m1  vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3/0.15: three in series, three times the inverter nfet
XMnb m1 b m2  vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3/0.15: as its stack partners
XMnc m2 c vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3/0.15: as its stack partners
.ends counters_nand3

.subckt counters_nand4 a b c d y vdd vss
XMpa y a  vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 1.5/0.15: one pull-up on
XMpb y b  vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 1.5/0.15: as its pair
XMpc y c  vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 1.5/0.15: as its pair
XMpd y d  vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 1.5/0.15: as its pair
XMna y a  m1  vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3/0.15: four in series, lvt
XMnb m1 b m2  vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3/0.15: as its stack partners
XMnc m2 c m3  vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3/0.15: as its stack partners
XMnd m3 d vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3/0.15: as its stack partners
.ends counters_nand4

.subckt counters_nor2 a b y vdd vss
XMpa m a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2/0.15: two in series, twice the unit pfet
XMpb y b m   vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2/0.15: as its stack partner
XMna y a vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5/0.15: one pull-down on, as the unit inverter
XMnb y b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5/0.15: as its pair
.ends counters_nor2

.subckt counters_nor3 a b c y vdd vss
XMpa m1 a vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3/0.15: three in series, three times the unit pfet
XMpb m2 b m1  vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3/0.15: as its stack partners
XMpc y  c m2  vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3/0.15: as its stack partners
XMna y a vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5/0.15: one pull-down on, as the unit inverter
XMnb y b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5/0.15: as its pair
XMnc y c vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5/0.15: as its pair
.ends counters_nor3

* ----------------------------------------------------------------------------
* TSPC flip-flops with a static output
* ----------------------------------------------------------------------------
* Rising edge. The keeper on the last stage holds the state while the clock
* is stopped low, which is how the counters are frozen, so every node is
* then static and the residue survives a long hold.
.subckt counters_flop d clk q qb vdd vss
XMp1 x    d   vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2/0.15: charges a within a quarter period
XMp2 a    clk x   vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2/0.15: in series with the data pfet
XMn1 a    d   vss vss sky130_fd_pr__nfet_01v8_lvt w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 0.7/0.15: discharges a
XMp3 b    clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 1.5/0.15: precharge of b
XMn2 b    a   y   vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 1.5/0.15: evaluates b early in the high phase
XMn3 y    clk vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 1.5/0.15: as the evaluate device
XMp4 qb   b   vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2/0.15: drives the output inverter
XMn4 qb   clk z   vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 1.5/0.15: stacked pull-down of the complement
XMn5 z    b   vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 1.5/0.15: as its stack partner
Xout  qb  q   vdd vss counters_inverter wp=2 wn=1
XMkp qb   q   vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 0.42/0.5: weak keeper, a tenth of the drive
XMkn qb   q   vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 0.42/0.5: weak keeper, a tenth of the drive
.ends counters_flop

* The counting flops take the last NAND of their next-state logic into the
* first stage, so q = nand(la, lb, lc) one edge later. The state is the
* fast stage-3 node and its complement comes from the output inverter.
.subckt counters_count_flop la lb lc clk q qb vdd vss
XMpa x    la  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2/0.15: one pull-up on, charges a within a quarter period
XMpb x    lb  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2/0.15: as its pair
XMpc x    lc  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2/0.15: as its pair
XMp2 a    clk x   vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3/0.15: clocked pull-up in series
XMna a    la  m1  vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 1.5/0.15: three in series, discharges a
XMnb m1   lb  m2  vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 1.5/0.15: as its stack partners
XMnc m2   lc  vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 1.5/0.15: as its stack partners
XMp3 b    clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 1.5/0.15: precharge of b
XMn2 b    a   y   vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 1.5/0.15: evaluates b early in the high phase
XMn3 y    clk vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 1.5/0.15: as the evaluate device
XMp4 q    b   vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3/0.15: drives the state fanout
XMn4 q    clk z   vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2/0.15: stacked pull-down of the state
XMn5 z    b   vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2/0.15: as its stack partner
Xout  q   qb  vdd vss counters_inverter wp=3 wn=1.5
XMkp q    qb  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 0.42/0.5: weak keeper, a tenth of the drive
XMkn q    qb  vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 0.42/0.5: weak keeper, a tenth of the drive
.ends counters_count_flop

* The modulus flop takes four NAND terms, so the swallow state reaches it
* through one gate instead of three. Its state must pass the mc latch before
* the clock rises again, so its last stage is twice as wide as in the other
* counting flops. With 3 um at ss, -40 C and 1.71 V, mcq rose to only 1.3 V
* while b was low and the latch missed the first mc-high cycle.
.subckt counters_count_flop4 la lb lc ld clk q qb vdd vss
XMpa x    la  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2/0.15: one pull-up on, charges a within a quarter period
XMpb x    lb  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2/0.15: as its pair
XMpc x    lc  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2/0.15: as its pair
XMpd x    ld  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2/0.15: as its pair
XMp2 a    clk x   vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4/0.15: clocked pull-up in series, wider for four on x
XMna a    la  m1  vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2/0.15: four in series, discharges a
XMnb m1   lb  m2  vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2/0.15: as its stack partners
XMnc m2   lc  m3  vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2/0.15: as its stack partners
XMnd m3   ld  vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2/0.15: as its stack partners
XMp3 b    clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 1.5/0.15: precharge of b
XMn2 b    a   y   vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2/0.15: discharges b and the doubled pull-up gate early in the high phase
XMn3 y    clk vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2/0.15: as the evaluate device
XMp4 q    b   vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 6/0.15: mcq into seven swallow inputs and the mc latch within the high phase
XMn4 q    clk z   vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2/0.15: stacked pull-down of the state
XMn5 z    b   vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2/0.15: as its stack partner
Xout  q   qb  vdd vss counters_inverter wp=3 wn=1.5
XMkp q    qb  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 0.42/0.5: weak keeper, a tenth of the drive
XMkn q    qb  vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 0.42/0.5: weak keeper, a tenth of the drive
.ends counters_count_flop4

* ----------------------------------------------------------------------------
* Static latch, open while the clock is low
* ----------------------------------------------------------------------------
.subckt counters_latch d clk q vdd vss
Xclkb clk  clkb vdd vss counters_inverter
XMtn  d    clkb m   vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5/0.15: passes d while the clock is low
XMtp  d    clk  m   vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5/0.15: as its pair
Xmb   m    mb   vdd vss counters_inverter
Xq    mb   q    vdd vss counters_inverter
Xfb   mb   f    vdd vss counters_inverter wp=0.42 wn=0.42
XMfn  f    clk  m   vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 0.42/0.15: closes the loop while the clock is high
XMfp  f    clkb m   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 0.42/0.15: as its pair
.ends counters_latch

* Modulus output latch, open while the clock is low, with its own driver
.subckt counters_mc_latch d clk q vdd vss
Xclkb clk  clkb vdd vss counters_inverter
XMtn  d    clkb m   vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1/0.15: passes d while the clock is low
XMtp  d    clk  m   vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1/0.15: as its pair
Xmb   m    mb   vdd vss counters_inverter wp=2 wn=1
Xq    mb   q    vdd vss counters_inverter wp=6 wn=3
Xfb   mb   f    vdd vss counters_inverter wp=0.42 wn=0.42
XMfn  f    clk  m   vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 0.42/0.15: closes the loop while the clock is high
XMfp  f    clkb m   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 0.42/0.15: as its pair
.ends counters_mc_latch

* ----------------------------------------------------------------------------
* Counter bits, next = load ? start : count xor borrow
* ----------------------------------------------------------------------------
* hold is loadb for the program counter.
.subckt counters_bit borrow borrowb start load hold clk c cb vdd vss
Xfrom   load   start        la vdd vss counters_nand2
Xkeep   hold   borrowb c    lb vdd vss counters_nand3
Xflip   hold   borrow  cb   lc vdd vss counters_nand3
Xflop   la lb lc clk c cb vdd vss counters_count_flop
.ends counters_bit

.subckt counters_bit_low start load hold clk c cb vdd vss
Xfrom   load   start   la vdd vss counters_nand2
Xflip   hold   cb      lc vdd vss counters_nand2
Xflop   la vdd lc clk c cb vdd vss counters_count_flop
.ends counters_bit_low

* Swallow bits take loadb and the modulus state as two inputs, because a
* gate combining them first costs a level the 2.4 GHz cycle does not have.
.subckt counters_swallow_bit borrow borrowb start load loadb run clk c cb vdd vss
Xfrom   load   start        la vdd vss counters_nand2
Xkeep   loadb  run borrowb c    lb vdd vss counters_nand4
Xflip   loadb  run borrow  cb   lc vdd vss counters_nand4
Xflop   la lb lc clk c cb vdd vss counters_count_flop
.ends counters_swallow_bit

.subckt counters_swallow_bit_low start load loadb run clk c cb vdd vss
Xfrom   load   start        la vdd vss counters_nand2
Xflip   loadb  run     cb   lc vdd vss counters_nand3
Xflop   la vdd lc clk c cb vdd vss counters_count_flop
.ends counters_swallow_bit_low

* ----------------------------------------------------------------------------
* Counters
* ----------------------------------------------------------------------------
.subckt counters clk p3 p2 p1 p0 s3 s2 s1 s0 rst_n freeze mc fb residue3 residue2 residue1 residue0 vdd vss

* freeze synchroniser on the free-running clock
* The freeze path has one flop more than the reset path because the load
* flop below adds one to reset, so both take effect the same number of
* edges after their input.
Xfreeze1 freeze   clk  fz1 fz1b vdd vss counters_flop
Xfreeze2 fz1      clk  fz2 fz2b vdd vss counters_flop
Xfreeze3 fz2      clk  fz3 fz3b vdd vss counters_flop

* clock gate
* The enable latch is open only while clk is low, so clk_gated never shows
* a runt. A frozen clock restarts only when freeze falls, so the logic must
* release freeze when it starts a window.
Xenable  fz3b clk enable vdd vss counters_latch
Xgate    clk enable gateb vdd vss counters_nand2_strong
Xgated   gateb clk_gated vdd vss counters_inverter wp=24 wn=12

* reset synchroniser on the gated clock
* Launched and taken on the same clock as the counters, so the count
* latency does not depend on the gate delay.
Xreset1  rst_n    clk_gated rs1 rs1b vdd vss counters_flop
Xreset2  rs1      clk_gated rs2 rs2b vdd vss counters_flop

* wrap flag and load, both high while the program count is 1
Xtwo     c3b c2b c1 c0b not_two vdd vss counters_nand4
Xwrapd   not_two rs2b wrap_d vdd vss counters_nor2
Xwrap    wrap_d clk_gated wrap wrapb vdd vss counters_flop
Xloadf   rs2 not_two vdd clk_gated load_state load_stateb vdd vss counters_count_flop
Xloadb   load_state  loadb vdd vss counters_inverter wp=8 wn=4

* load from a flop of its own
* A second flop holds the complement, so load rises one inverter after that
* state falls, the fast edge of a TSPC stage. Taken from load_stateb through
* two inverters, load reached the stage-1 nodes too late at ss, -40 C and
* 1.71 V, and the modulus flop lost its load term.
Xnext    rs2 not_two load_next vdd vss counters_nand2
Xunload  load_next vdd vdd clk_gated unload unloadb vdd vss counters_count_flop
Xload    unload load vdd vss counters_inverter wp=8 wn=4

* program counter borrows
Xpz2     c0 c1 pz2 vdd vss counters_nor2
Xpz2b    c0b c1b pz2b vdd vss counters_nand2
Xpz3     c0 c1 c2 pz3 vdd vss counters_nor3
Xpz3b    c0b c1b c2b pz3b vdd vss counters_nand3

* program counter, counting down from p to 1
Xpbit0   p0 load loadb clk_gated c0 c0b vdd vss counters_bit_low
Xpbit1   c0b c0 p1 load loadb clk_gated c1 c1b vdd vss counters_bit
Xpbit2   pz2 pz2b p2 load loadb clk_gated c2 c2b vdd vss counters_bit
Xpbit3   pz3 pz3b p3 load loadb clk_gated c3 c3b vdd vss counters_bit

* swallow counter borrows
Xsz2     w0 w1 sz2 vdd vss counters_nor2
Xsz2b    w0b w1b sz2b vdd vss counters_nand2
Xsz3     w0 w1 w2 sz3 vdd vss counters_nor3
Xsz3b    w0b w1b w2b sz3b vdd vss counters_nand3

* swallow counter, counting down from s and resting at 0
Xsbit0   s0 load loadb mcq clk_gated w0 w0b vdd vss counters_swallow_bit_low
Xsbit1   w0b w0 s1 load loadb mcq clk_gated w1 w1b vdd vss counters_swallow_bit
Xsbit2   sz2 sz2b s2 load loadb mcq clk_gated w2 w2b vdd vss counters_swallow_bit
Xsbit3   sz3 sz3b s3 load loadb mcq clk_gated w3 w3b vdd vss counters_swallow_bit

* modulus control, high while the next swallow count is not 0
Xsz01    s0 s1 s01z vdd vss counters_nor2
Xsz23    s2 s3 s23z vdd vss counters_nor2
Xsnz     s01z s23z start_nz vdd vss counters_nand2
Xmcfrom  load start_nz mla vdd vss counters_nand2
Xmcw1    loadb w1 mlw1 vdd vss counters_nand2
Xmcw2    loadb w2 mlw2 vdd vss counters_nand2
Xmcw3    loadb w3 mlw3 vdd vss counters_nand2
Xmcflop  mla mlw1 mlw2 mlw3 clk_gated mcq mcqb vdd vss counters_count_flop4

* modulus output, held through the high phase
* The prescaler takes mc as the clock falls. At the slow corner mcq moves
* about as late as that edge, so a latch open while clk is low holds it
* through the high phase. The latency moves every divide-by-3 cycle alike,
* so N is unchanged.
Xmchold  mcq clk mc vdd vss counters_mc_latch

* feedback pulse
* Rises on the edge that reloads the program counter and falls when the
* count leaves 8, so at P = 15 it is high for 8 of the 15 counts, about
* half a reference period. The reset clears it, so the first edge of a
* window is never lost to a pulse left high by the last one.
Xfbhold  fbq c3 pz3b rs2 fb_hold vdd vss counters_nand4
Xfbflop  wrapb fb_hold vdd clk_gated fbq fbqb vdd vss counters_count_flop

* outputs
Xfb      fbqb fb vdd vss counters_inverter wp=4 wn=2
Xres0    c0b residue0 vdd vss counters_inverter
Xres1    c1b residue1 vdd vss counters_inverter
Xres2    c2b residue2 vdd vss counters_inverter
Xres3    c3b residue3 vdd vss counters_inverter
.ends counters
