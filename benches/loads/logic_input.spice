* ============================================================================
* logic_input.spice : input load of one logic gate
* ============================================================================

.subckt logic_input a vdd vss
XMp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMn y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Cw_y y vss 2f  $ est. wire
.ends logic_input
