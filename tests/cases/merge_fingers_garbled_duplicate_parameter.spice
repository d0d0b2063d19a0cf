* ==============================================================================
* merge_fingers_garbled_duplicate_parameter.spice : a width given twice
* ==============================================================================

.subckt pair tp tn ib vdd vss
X0 tp tn tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 w=3
X1 tn tp tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
C0 tp tn 1f
.ends
