* ==============================================================================
* merge_fingers_garbled_bad_value.spice : a width with an unknown suffix
* ==============================================================================

.subckt pair tp tn ib vdd vss
X0 tp tn tail vss sky130_fd_pr__nfet_01v8 w=2x l=0.15
X1 tn tp tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
C0 tp tn 1f
.ends
