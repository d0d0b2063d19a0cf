* ==============================================================================
* merge_fingers_units.spice : fingers with unit suffixes and multipliers
* ==============================================================================

.subckt pair tp tn ib vdd vss
XM1a tp tn tail vss sky130_fd_pr__nfet_01v8_lvt w=1.5u l=0.15u ad=0.4p as=0.45p
+ pd=3.5u ps=3.6u nf=1 m=2
XM1b tail tn tp vss sky130_fd_pr__nfet_01v8_lvt w=1500n l=150n ad=0.4p as=0.5p pd=3.5u ps=3.7u nf=1 m=2
XM2a tn tp tail vss sky130_fd_pr__nfet_01v8_lvt w=1.5u l=0.15u nf=2
XM2b tn tp tail vss sky130_fd_pr__nfet_01v8_lvt w=1.5u l=0.15u nf=2 m=1
XM3 tail ib vss vss sky130_fd_pr__nfet_01v8 w=4u l=0.5u m=2
XM4 tail ib vss vss sky130_fd_pr__nfet_01v8 w=4u l=0.15u m=2
XM5 vss ib tail vss sky130_fd_pr__nfet_01v8 w=4u l=0.5u m=1
XM6 vdd tn tp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.33 as=0.33 pd=2.33 ps=2.33
XC1 tp tn sky130_fd_pr__cap_mim_m3_1 w=15 l=4.92 m=2
C1 tp vss 2f
C2 tn vss 1e-15
C3 tp tn 0.5f m=2
R1 ib vss 1meg
.ends pair
