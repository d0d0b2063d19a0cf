* ============================================================================
* cml2cmos.spice : CML divide-by-2 and CML-to-CMOS buffer
* ============================================================================

.subckt cml2cmos_inverter in out vdd vss wp=2 wn=1
XMp     out   in   vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ wp/0.15: twice the nfet for equal edges
XMn     out   in   vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ wn/0.15: set by the load
.ends cml2cmos_inverter

.subckt cml2cmos_lvt_inverter in out vdd vss wp=2 wn=1
XMp     out   in   vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ wp/0.35: lvt, shortest length the kit allows
XMn     out   in   vss vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ lvt wn/0.15: set by the load
.ends cml2cmos_lvt_inverter

* ----------------------------------------------------------------------------
* CML latch, transparent while ckp is high
* ----------------------------------------------------------------------------
.subckt cml2cmos_latch ckp ckn dp dn outp outn bias vdd vss
XMtail  tail  bias vss   vss sky130_fd_pr__nfet_01v8 w=10 l=0.5  ad=2.9  as=2.9  pd=20.58 ps=20.58 $ 10/0.5: 0.24 mA, 10x the bias diode
XMtrack track ckp  tail  vss sky130_fd_pr__nfet_01v8 w=8  l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 8/0.15: full steering on 0.4 V of clock
XMhold  hold  ckn  tail  vss sky130_fd_pr__nfet_01v8 w=8  l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 8/0.15: matches the track switch
XMdp    outn  dp   track vss sky130_fd_pr__nfet_01v8 w=6  l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 6/0.15: 0.2 V overdrive at 0.2 mA
XMdn    outp  dn   track vss sky130_fd_pr__nfet_01v8 w=6  l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 6/0.15: as its pair
XMxp    outn  outp hold  vss sky130_fd_pr__nfet_01v8 w=5  l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 5/0.15: loop gain above 1 with low resistors at ss, 125 C
XMxn    outp  outn hold  vss sky130_fd_pr__nfet_01v8 w=5  l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 5/0.15: as its pair
XRp     vdd   outp vss sky130_fd_pr__res_high_po w=1.41 l=7 $ 1.9 kohm: 0.46 V swing at 0.24 mA
XRn     vdd   outn vss sky130_fd_pr__res_high_po w=1.41 l=7 $ 1.9 kohm: as its pair
.ends cml2cmos_latch

* ----------------------------------------------------------------------------
* Self-biased input stage
* ----------------------------------------------------------------------------
* The input is AC-coupled and the inverter is held at its own trip point by
* the feedback resistor, so the CML common mode never sets the duty cycle.
.subckt cml2cmos_input in out vdd vss
XCin    in    gate sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ 72 fF: 85% of the swing reaches the gate
XRfb    gate  out  vss sky130_fd_pr__res_high_po w=0.35 l=20 $ 20 kohm: bias at the trip point, corner below 200 MHz
XMp     out   gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ lvt 1.5/0.35: trip point near mid-rail with the nfet
XMn     out   gate vss vss sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad=0.22 as=0.22 pd=2.08 ps=2.08 $ lvt 0.75/0.15: small for its crowbar current
.ends cml2cmos_input

* ----------------------------------------------------------------------------
* Buffer
* ----------------------------------------------------------------------------
.subckt cml2cmos inp inn out ib vdd vss

* bias
XMdiode ib    ib   vss  vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1/0.5: 24 uA reference diode from the replica, tails are multiples

* clock coupling
* The buffer's common mode sits 0.25 V below vdd, which leaves the clock
* switches no room to turn off, so the clock is AC-coupled and re-biased
* to about 2/3 of vdd.
XRtop   vdd   vcm  vss  sky130_fd_pr__res_high_po w=0.35 l=28 $ 29 kohm: 19 uA divider with the bottom leg
XRbot   vcm   vss  vss  sky130_fd_pr__res_high_po w=0.35 l=64 $ 65 kohm: sets vcm at 0.69 vdd
XCvcm   vcm   vss  sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF: holds vcm against clock feedthrough
XCinp   inp   ckp  sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF: 3.5x the clock gate load
XCinn   inn   ckn  sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF: as its pair
XRckp   vcm   ckp  vss  sky130_fd_pr__res_high_po w=0.35 l=6 $ 6.9 kohm: coupling corner near 120 MHz
XRckn   vcm   ckn  vss  sky130_fd_pr__res_high_po w=0.35 l=6 $ 6.9 kohm: as its pair

* divide-by-2
Xmaster ckp  ckn  qn   qp   mp  mn  ib vdd vss cml2cmos_latch
Xslave  ckn  ckp  mp   mn   qp  qn  ib vdd vss cml2cmos_latch

* conversion
* The input and first stages are lvt because at ss, -40 C and 1.71 V the
* standard devices sit near threshold at the trip point and the stage after
* them misses half the swing at 2.42 GHz.
Xinputp  qp   ap   vdd vss cml2cmos_input
Xinputn  qn   an   vdd vss cml2cmos_input
Xstagep  ap   bp   vdd vss cml2cmos_lvt_inverter wp=4 wn=2
Xstagen  an   bn   vdd vss cml2cmos_lvt_inverter wp=4 wn=2

* duty-cycle tie
* Weak cross-coupled inverters pull the two sides into antiphase, which
* evens out the duty cycle at the divider input.
Xtiepn   bp   bn   vdd vss cml2cmos_inverter wp=0.75 wn=0.42
Xtienp   bn   bp   vdd vss cml2cmos_inverter wp=0.75 wn=0.42

* output
Xdrive   bn   out  vdd vss cml2cmos_inverter wp=4 wn=2
Xdummy   bp   dum  vdd vss cml2cmos_inverter wp=4 wn=2
Cw_out   out  vss  5f $ est. wire
.ends cml2cmos
