* ==============================================================================
* merge_fingers_garbled_option_scale.spice : a scale option inside the subcircuit
* ==============================================================================

.subckt pair tp tn ib vdd vss
.option scale=1e-6
X0 tp tn tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
X1 tn tp tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
C0 tp tn 1f
.ends
