* ==============================================================================
* merge_fingers_garbled_partial_areas.spice : junction areas on one finger only
* ==============================================================================

.subckt pair tp tn ib vdd vss
X0 tp tn tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.33
X1 tp tn tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
.ends
