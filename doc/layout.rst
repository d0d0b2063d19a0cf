.. ============================================================================
.. layout.rst : drawn oscillator core
.. ============================================================================

==========================
Denim-Tank oscillator core
==========================

1. Floorplan
============

The core is drawn by one Magic script, ``layout/vco_core.tcl``, which places
the kit's device generators (nfet_01v8, nfet_01v8_lvt, nfet_03v3_nvt,
pfet_01v8, res_high_po_0p35, res_xhigh_po_0p35 and cap_mim_m3_1) and wires
them by coordinates. ``make layout`` writes ``build/layout/vco_core.gds`` and
the flat extraction beside it. The coil stays a pi model outside the cell.

The cell is mirrored about the tank axis. tp runs up the left side and tn up
the right side as two 3 um met4 trunks with 15 um between them, from the nfet
pair to the top edge, where both are labelled for the coil. Every tank device
has its mirror image across the axis, and each connects to the trunk beside
it. The gates of the cross-coupled pairs reach the far trunk in met2 under the
near one: the left device crosses above its own row and the right device
below, so both crossings have the same length. The rows are listed below from
the top edge down.

============== ================================================================
Row            Contents
============== ================================================================
pfet pair      XMp1, XMp2: 32 fingers by 4 rows each in an n-well ring on vdd,
               vdd rail above
Cfix           two 2 by 3.8 um halves, one each side
bank           bits 3 to 0 from the top; capacitors outside the
               trunks, switch, holds and inverter in the centre column
native pair    XMnat1, XMnat2: 25 fingers by 5 rows of 6/0.6 um each, under
               the thick-oxide (hvi) and native (areaid.lvNative) layers
lvt tracking   XMtrk1, XMtrk2: 25 fingers by 2 rows each
varactors      XMvar1, XMvar2: 25 fingers by 2 rows each
nfet pair      XMn1, XMn2: 16 fingers each
tail           XMtail in two halves of 28 fingers by 3 rows, joined in met4,
               vss rail below
bias feed      XRfeed and XRfilt lying along the row, then XCfilt on the left
               and XMdiode on the right
============== ================================================================

Each bank bit has its pair of MIM capacitors outside the trunks, top plate on
the trunk and bottom plate in met3 under it to a collector beside the switch.
The switch sits on the axis, so bankNp and bankNn are drawn alike. Below each
switch, one row holds the four weak holds and the bit's inverter, between a
vdd track and a vss track.

The two tracking pairs are drawn like the varactors. Every source and drain
strip of a row is on vtrack and is joined across the axis in met2 to the
vtrack lane, and the gate pad rows between the device rows reach the trunk
on their side in met2. The native device is a 3.3 V device, and the
generator draws its thick oxide and native marks with it. Its ring stands
1.5 um clear of the lvt tracking ring, and the lowest bank bit 1.2 um clear
of the native ring, to keep the 1.8 V taps out of those layers. The 3.3 V
device also needs more room between its diffusion and its tap ring than the
1.8 V devices.

The control and bias lanes run up the centre column in met3 from the bottom
edge, where vctrl, vtrack, ib and band0 to band3 are labelled, so no control
line enters near the tank ports. The tail gate has its own lane from the
filter up to the tail's gate line. The vss lane rises from the bottom rail and
the vdd lane falls from the top rail to feed the bank rows, and vdd reaches
the feed resistor down the left edge. Every transistor has the generator's
guard ring: p-taps on vss around the nfets and n-taps on vdd around the
pfets. vss is the only substrate tie.

2. Changes to the schematic
===========================

The drawing changed the schematic in three places, each noted beside the
device. The table below lists them.

============== ============================= ================================
Device         Schematic before              Drawn and simulated
============== ============================= ================================
XCbank3p/n     one 5.5 by 45.05 um plate     two 22.45 by 5.5 um plates, same
                                             capacitance (the generator
                                             stops at 30 um)
XCbank1p/n,    5.5 by 11.15 and 5.5 by       11.15 by 5.5 and 22.45 by 5.5 um,
XCbank2p/n     22.45 um                      lying along the row
XCfix          one plate, tp on top          two 2 by 3.8 um halves in
                                             opposite sense, 34 fF in all
============== ============================= ================================

The halves of Cfix put one bottom plate on each tank node, so the bottom
plate's capacitance to the substrate loads tp and tn alike. Cfix is small
because the drawn native rows add about 65 fF of wiring to each tank node on
top of the tracking pairs' own capacitance. With Cfix at 34 fF and the coil
at 1.09 nH the extracted bank meets bank_low and bank_high at all five corners
of Denim-Tank design failures, section 14.2.

3. Checks and extraction
========================

The figures of the drawn cell are given below, from ``signoff run
signoff/vco_core.toml`` on commit e1acf3c (SIGNOFF PASS).

=============================== ===============================================
Check                           Result
=============================== ===============================================
DRC, kit KLayout deck           no violation (antenna and density rules not run)
DRC, Magic full rules           no violation
LVS                             55 devices and 11 ports match, port order as
                                configured
Area (vco_core.area_um2)        13291.9 um2 (73.57 by 180.67 um)
Wiring (vco_core.wiring_fF)     1269.0 fF, capacitance only
core_band_overlap               81.7 / 75.2 / 90.4 MHz at tt_025C_1v80 /
                                ss_125C_1v71 / ff_n40C_1v89, extracted
Layout fault                    caught by LVS
=============================== ===============================================

The extraction gives each tank node 343 fF of wiring (tp 342.9 fF, tn
343.3 fF), summed from the capacitors of the extracted netlist. Of that,
30 fF lies between tp and tn, 89 fF between each node and vtrack, 82 to
84 fF between each node and vdd, and 69 to 70 fF between each node and vss.

Magic writes every finger as its own transistor, 1086 in all, and the benches
then run several times slower than on the schematic. ``tools/merge_fingers.py``
therefore writes parallel fingers back as one instance with their summed
width, nf and junction areas, as the schematic gives them, and keeps every
capacitor that Magic extracted. The drawn core comes out as 41 transistors.
The result, ``build/layout/vco_core.spice``, is the ``extracted`` netlist of
the core in both configurations, and sign-off checks it against the
schematic.

Where many fingers share one junction, Magic puts its area on one finger and
writes a bare 0 on the others. The merge leaves zeros out of its unit check,
since a bare number is otherwise never added to a suffixed one. Note that for
the varactors and both tracking pairs, whose source and drain are one net,
Magic gives the shared junction area unevenly between the two sides (all of
it to the tn device in this extraction). That area loads only vctrl or
vtrack.

4. Schematic to extracted shift
===============================

The table below compares the schematic and the extracted core of commit
e1acf3c. The bank and overlap rows are from the core bench, by ``signoff sim
signoff/vco_core.toml core --schematic`` for the schematic and from the
sign-off run of section 3 for the extracted core. The gain rows are from the
vco bench by ``signoff sim signoff/denim_tank.toml vco`` at the typical corner
only, with and without ``--schematic``, both at VDD/2 on the middle band.

=================== =================== =================== ===================
Figure              tt_025C_1v80        ss_125C_1v71        ff_n40C_1v89
=================== =================== =================== ===================
Bank, schematic     3.827 to 4.662 GHz  3.683 to 4.560 GHz  3.918 to 4.689 GHz
Bank, extracted     3.615 to 4.234 GHz  3.490 to 4.147 GHz  3.691 to 4.259 GHz
Low edge shift      -5.5%               -5.3%               -5.8%
High edge shift     -9.2%               -9.1%               -9.2%
Overlap, schematic  93.0 MHz            84.4 MHz            103.5 MHz
Overlap, extracted  81.7 MHz            75.2 MHz            90.4 MHz
Kvco, schematic     200.7 MHz/V         not run             not run
Kvco, extracted     164.8 MHz/V         not run             not run
Kt, schematic       952.4 MHz/V         not run             not run
Kt, extracted       802.7 MHz/V         not run             not run
=================== =================== =================== ===================

The high edge falls about twice as far as the low edge because the wiring is
a larger share of the tank with every bank switch open. Extraction lowers
Kvco by 18% and Kt by 16% at the typical corner. The extracted bank lies
117 MHz above the bank_high limit of 4.03 GHz at the slow corner and 159 MHz
below the bank_low limit of 3.85 GHz at the fast corner. The schematic misses
bank_low at the fast corner (3.918 GHz), so the loop must be simulated with
the extracted core.

5. Layout fault
===============

``tests/faults/cfix_plate_via.patch`` leaves out the via2 that takes each
Cfix bottom plate from its met3 strip down to the met2 crossing, so both
halves hang open. LVS of the drawn core catches it, with tp and tn each
lacking one cap_mim_m3_1 bottom plate.
