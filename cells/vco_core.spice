* ============================================================================
* vco_core.spice : complementary LC core, switched bank, varactors
* ============================================================================

.subckt vco_core tp tn vctrl vtrack band3 band2 band1 band0 ib vdd vss

* ----------------------------------------------------------------------------
* Bias and tail
* ----------------------------------------------------------------------------
* Half the diode current is ib, whose 1/(mu R^2) rise lifts the amplitude
* 17% from -40 to 125 C, and half comes through a poly resistor off vdd,
* whose nearly constant current lets it fall 15%; together they hold it
* within 2% with no loop to settle after a band switch.
XRfeed  vdd  ib        vss     sky130_fd_pr__res_high_po_0p35  l=46                                        $ 0.35/46: 20 uA at 1.71 V, the other half of the diode
XMdiode ib   ib        vss vss sky130_fd_pr__nfet_01v8 w=8  l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58  ps=17.16  $ 2 x 4/0.5: 40 uA, two tail fingers
XRfilt  ib   tail_gate vss     sky130_fd_pr__res_xhigh_po_0p35 l=8.75                                      $ 0.35/8.75: 50 kohm into the gate capacitance
XCfilt  vss  tail_gate vss vss sky130_fd_pr__nfet_01v8 w=32 l=4   nf=4 ad=4.64 as=9.28 pd=17.16 ps=34.32  $ 128 um2 gate: with the tail's, 4.0 pF and a pole near 0.8 MHz
XMtail  tail tail_gate vss vss sky130_fd_pr__nfet_01v8 w=672 l=0.5 nf=168 ad=97.44 as=104.4 pd=720.7 ps=772.2  $ 168 fingers of the diode's unit: 3.36 mA, the swing of the 1.09 nH coil

* ----------------------------------------------------------------------------
* Cross-coupled pairs
* ----------------------------------------------------------------------------
XMn1 tp tn tail vss sky130_fd_pr__nfet_01v8_lvt w=32  l=0.15 nf=16  ad=4.64  as=5.22 pd=36.64 ps=41.22  $ lvt 32/0.15: low Vgs keeps the tail saturated
XMn2 tn tp tail vss sky130_fd_pr__nfet_01v8_lvt w=32  l=0.15 nf=16  ad=4.64  as=5.22 pd=36.64 ps=41.22  $ lvt 32/0.15: low Vgs keeps the tail saturated
XMp1 tp tn vdd  vdd sky130_fd_pr__pfet_01v8     w=256 l=0.15 nf=128 ad=37.12 as=37.7 pd=293.1 ps=297.7  $ 256/0.15: low Vsg lifts the common mode for the varactor
XMp2 tn tp vdd  vdd sky130_fd_pr__pfet_01v8     w=256 l=0.15 nf=128 ad=37.12 as=37.7 pd=293.1 ps=297.7  $ 256/0.15: low Vsg lifts the common mode for the varactor

* ----------------------------------------------------------------------------
* Varactors and fixed capacitor
* ----------------------------------------------------------------------------
* Inversion-mode nfets, gate on the tank and channel on vctrl, so the
* capacitance falls and the frequency rises as vctrl rises. The channel
* forms only while the gate is a body-biased threshold above vctrl, so
* the lvt device and the lifted common mode keep the upper window tuning.
XMvar1 vctrl tp vctrl vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 nf=50 ad=14.5 as=15.08 pd=114.5 ps=119.1  $ lvt 100/0.5: 2.9% tuning on the lowest band at ss
XMvar2 vctrl tn vctrl vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 nf=50 ad=14.5 as=15.08 pd=114.5 ps=119.1  $ lvt 100/0.5: 2.9% tuning on the lowest band at ss
* Two tracking pairs, gate on the tank and channel on vtrack like the main
* pair. The lvt pair's C-V step sits near 0.5 V and covers the hot-to-cold
* drift below VDD/2. The native pair's lower threshold puts its step above
* VDD/2, where the lvt pair is nearly depleted, for the cold-to-hot drift.
XMtrk1 vtrack tp vtrack vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 nf=50  ad=14.5  as=15.08 pd=114.5 ps=119.1  $ lvt 100/0.5: reach below VDD/2
XMtrk2 vtrack tn vtrack vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 nf=50  ad=14.5  as=15.08 pd=114.5 ps=119.1  $ lvt 100/0.5: reach below VDD/2
XMnat1 vtrack tp vtrack vss sky130_fd_pr__nfet_03v3_nvt w=750 l=0.6 nf=125 ad=113.1 as=113.1 pd=817.7 ps=817.7  $ native 750/0.6: reach above VDD/2, sized on the ss hot run
XMnat2 vtrack tn vtrack vss sky130_fd_pr__nfet_03v3_nvt w=750 l=0.6 nf=125 ad=113.1 as=113.1 pd=817.7 ps=817.7  $ native 750/0.6: reach above VDD/2, sized on the ss hot run
XCfix1 tp tn sky130_fd_pr__cap_mim_m3_1 w=2  l=3.8    $ half of 34 fF across the tank, kept small for the tracking pairs
XCfix2 tn tp sky130_fd_pr__cap_mim_m3_1 w=2  l=3.8    $ other half turned round, so each tank node carries one bottom plate

* ----------------------------------------------------------------------------
* Switched bank
* ----------------------------------------------------------------------------
* Each bit puts a pair of MIM caps across the tank through an nfet switch.
* A high band bit turns its switch off, so the frequency rises with the code.
* The off side is pulled to vdd to reverse-bias the switch junctions.

* Bit 0
XMinvn0  bandb0 band0  vss    vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ static code, minimum inverter
XMinvp0  bandb0 band0  vdd    vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1  ad=0.4872 as=0.4872 pd=3.94 ps=3.94   $ static code, minimum inverter
XCbank0p tp bank0p sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5                                                           $ 1 x 5.5 by 5.5 unit, 32 fF across the tank
XCbank0n tn bank0n sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5                                                           $ 1 x 5.5 by 5.5 unit
XMsw0    bank0p bandb0 bank0n vss sky130_fd_pr__nfet_01v8 w=20   l=0.15 nf=10 ad=2.9    as=3.48   pd=22.9 ps=27.48  $ 1 x 20/0.15: 39 ohm, branch Q about 30
XMdown0p bank0p bandb0 vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=1    nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ 0.42/1: weak DC hold, no Q loss
XMdown0n bank0n bandb0 vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=1    nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ 0.42/1: weak DC hold, no Q loss
XMup0p   bank0p bandb0 vdd    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1    nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ 0.42/1: weak DC hold, no Q loss
XMup0n   bank0n bandb0 vdd    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1    nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ 0.42/1: weak DC hold, no Q loss

* Bit 1
XMinvn1  bandb1 band1  vss    vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ static code, minimum inverter
XMinvp1  bandb1 band1  vdd    vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1  ad=0.4872 as=0.4872 pd=3.94 ps=3.94   $ static code, minimum inverter
XCbank1p tp bank1p sky130_fd_pr__cap_mim_m3_1 w=11.15 l=5.5                                                         $ 2 units, drawn lying along the row
XCbank1n tn bank1n sky130_fd_pr__cap_mim_m3_1 w=11.15 l=5.5                                                         $ 2 units, drawn lying along the row
XMsw1    bank1p bandb1 bank1n vss sky130_fd_pr__nfet_01v8 w=40   l=0.15 nf=20 ad=5.8    as=6.38   pd=45.8 ps=50.38  $ 2 x 20/0.15: 39 ohm, branch Q about 30
XMdown1p bank1p bandb1 vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=1    nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ 0.42/1: weak DC hold, no Q loss
XMdown1n bank1n bandb1 vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=1    nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ 0.42/1: weak DC hold, no Q loss
XMup1p   bank1p bandb1 vdd    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1    nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ 0.42/1: weak DC hold, no Q loss
XMup1n   bank1n bandb1 vdd    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1    nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ 0.42/1: weak DC hold, no Q loss

* Bit 2
XMinvn2  bandb2 band2  vss    vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ static code, minimum inverter
XMinvp2  bandb2 band2  vdd    vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1  ad=0.4872 as=0.4872 pd=3.94 ps=3.94   $ static code, minimum inverter
XCbank2p tp bank2p sky130_fd_pr__cap_mim_m3_1 w=22.45 l=5.5                                                         $ 4 units, drawn lying along the row
XCbank2n tn bank2n sky130_fd_pr__cap_mim_m3_1 w=22.45 l=5.5                                                         $ 4 units, drawn lying along the row
XMsw2    bank2p bandb2 bank2n vss sky130_fd_pr__nfet_01v8 w=80   l=0.15 nf=40 ad=11.6   as=12.18  pd=91.6 ps=96.18  $ 4 x 20/0.15: 39 ohm, branch Q about 30
XMdown2p bank2p bandb2 vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=1    nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ 0.42/1: weak DC hold, no Q loss
XMdown2n bank2n bandb2 vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=1    nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ 0.42/1: weak DC hold, no Q loss
XMup2p   bank2p bandb2 vdd    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1    nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ 0.42/1: weak DC hold, no Q loss
XMup2n   bank2n bandb2 vdd    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1    nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ 0.42/1: weak DC hold, no Q loss

* Bit 3
XMinvn3  bandb3 band3  vss    vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ static code, minimum inverter
XMinvp3  bandb3 band3  vdd    vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1  ad=0.4872 as=0.4872 pd=3.94  ps=3.94   $ static code, minimum inverter
XCbank3p1 tp bank3p sky130_fd_pr__cap_mim_m3_1 w=22.45 l=5.5                                                        $ 8 units in two plates: the generator stops at 30 um
XCbank3p2 tp bank3p sky130_fd_pr__cap_mim_m3_1 w=22.45 l=5.5                                                        $ second plate, same total as one 5.5 by 45.05
XCbank3n1 tn bank3n sky130_fd_pr__cap_mim_m3_1 w=22.45 l=5.5                                                        $ 8 units in two plates: the generator stops at 30 um
XCbank3n2 tn bank3n sky130_fd_pr__cap_mim_m3_1 w=22.45 l=5.5                                                        $ second plate, same total as one 5.5 by 45.05
XMsw3    bank3p bandb3 bank3n vss sky130_fd_pr__nfet_01v8 w=160  l=0.15 nf=80 ad=23.2   as=23.78  pd=183.2 ps=187.8  $ 8 x 20/0.15: 39 ohm, branch Q about 30
XMdown3p bank3p bandb3 vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=1    nf=1  ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ 0.42/1: weak DC hold, no Q loss
XMdown3n bank3n bandb3 vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=1    nf=1  ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ 0.42/1: weak DC hold, no Q loss
XMup3p   bank3p bandb3 vdd    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1    nf=1  ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ 0.42/1: weak DC hold, no Q loss
XMup3n   bank3n bandb3 vdd    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1    nf=1  ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ 0.42/1: weak DC hold, no Q loss

.ends vco_core
