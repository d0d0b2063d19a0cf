* ============================================================================
* vco_buf.spice : CML buffer between tank and divider
* ============================================================================

.subckt vco_buf inp inn outp outn ib vdd vss

* ----------------------------------------------------------------------------
* Bias and tail
* ----------------------------------------------------------------------------
XMdiode ib   ib vss vss sky130_fd_pr__nfet_01v8 w=4   l=0.5 nf=1  ad=1.16 as=1.16  pd=8.58  ps=8.58   $ 4/0.5: 24 uA reference from the replica, one tail finger
XMtail  tail ib vss vss sky130_fd_pr__nfet_01v8 w=200 l=0.5 nf=50 ad=29   as=30.16 pd=214.5 ps=223.1  $ 50 fingers of the diode: 1.2 mA

* ----------------------------------------------------------------------------
* Pair and loads
* ----------------------------------------------------------------------------
* DC-coupled to the tank, so the pair is lvt to keep the tail out of
* triode at the slow corner, where the tank common mode is lowest.
XM1 outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32  $ lvt 12/0.15: full switching on a 0.5 V tank swing
XM2 outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32  $ lvt 12/0.15: full switching on a 0.5 V tank swing
XR1 vdd outn vss sky130_fd_pr__res_high_po w=4 l=3                                                    $ 4/3: about 350 ohm, 0.42 V swing at 1.2 mA
XR2 vdd outp vss sky130_fd_pr__res_high_po w=4 l=3                                                    $ 4/3: about 350 ohm, 0.42 V swing at 1.2 mA

.ends vco_buf
