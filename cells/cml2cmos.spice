* ============================================================================
* cml2cmos.spice : CML-to-CMOS buffer at the oscillator frequency
* ============================================================================

.subckt cml2cmos_inverter in out vdd vss wp=2 wn=1
XMp     out   in   vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ wp/0.15: twice the nfet for equal edges
XMn     out   in   vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ wn/0.15: set by the load
.ends cml2cmos_inverter

* ----------------------------------------------------------------------------
* Self-biased input stage
* ----------------------------------------------------------------------------
* The input is AC-coupled and the inverter is held at its own trip point by
* the feedback resistor, so the CML common mode never sets the duty cycle.
.subckt cml2cmos_input in out vdd vss
XCin    in    gate sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 128 fF: 85% of the swing reaches the gate
XRfb    gate  out  vss sky130_fd_pr__res_high_po w=0.35 l=20 $ 20 kohm: bias at the trip point, corner below 100 MHz
XMp     out   gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4/0.15: trip point near mid-rail with the nfet
XMn     out   gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2/0.15: gain 6 at the trip point
.ends cml2cmos_input

* ----------------------------------------------------------------------------
* Buffer
* ----------------------------------------------------------------------------
.subckt cml2cmos inp inn out ib vdd vss

* bias pin load
XMdiode ib    ib   vss  vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1/0.5: 20 uA diode, the stages are self-biased

* both sides
Xinputp  inp  ap   vdd vss cml2cmos_input
Xinputn  inn  an   vdd vss cml2cmos_input
Xstagep  ap   bp   vdd vss cml2cmos_inverter wp=6 wn=3
Xstagen  an   bn   vdd vss cml2cmos_inverter wp=6 wn=3

* duty-cycle tie
* Weak cross-coupled inverters pull the two sides into antiphase, which
* evens out the duty cycle at the divider input.
Xtiepn   bp   bn   vdd vss cml2cmos_inverter wp=1.5 wn=0.75
Xtienp   bn   bp   vdd vss cml2cmos_inverter wp=1.5 wn=0.75

* output
Xdrive   bn   out  vdd vss cml2cmos_inverter wp=10 wn=5
Xdummy   bp   dum  vdd vss cml2cmos_inverter wp=10 wn=5
Cw_out   out  vss  5f $ est. wire
.ends cml2cmos
