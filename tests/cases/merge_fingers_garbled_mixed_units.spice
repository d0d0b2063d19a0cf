* ==============================================================================
* merge_fingers_garbled_mixed_units.spice : bare and suffixed widths on parallel fingers
* ==============================================================================

.subckt pair tp tn ib vdd vss
X0 tp tn tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15u
X1 tail tn tp vss sky130_fd_pr__nfet_01v8 w=2u l=0.15u
.ends
