.. ============================================================================
.. layout.rst : drawn oscillator core
.. ============================================================================

==========================
Denim-Tank oscillator core
==========================

1. Floorplan
============

The core is drawn by one Magic script, ``layout/vco_core.tcl``, which places
the kit's device generators (nfet_01v8, nfet_01v8_lvt, pfet_01v8 and
cap_mim_m3_1) and wires them by coordinates. ``make layout`` writes
``build/layout/vco_core.gds`` and the flat extraction beside it. The coil
stays a pi model outside the cell.

The cell is mirrored about the tank axis. tp runs up the left side and tn up
the right side as two 3 um met4 trunks with 15 um between them, from the nfet pair to the
top edge, where both are labelled for the coil. Every tank device has its
mirror image across the axis, and each connects to the trunk beside it. The
gates of the cross-coupled pairs reach the far trunk in met2 under the near
one: the left device crosses above its own row and the right device below,
so both crossings have the same length. The rows are listed below from the
top edge down.

============== ================================================================
Row            Contents
============== ================================================================
pfet pair      XMp1, XMp2: 32 fingers by 4 rows each in an n-well ring on vdd,
               vdd rail above
Cfix           two 15 by 4.92 um halves, one each side
bank           bits 3 to 0 from the top; capacitors outside the
               trunks, switch, holds and inverter in the centre column
varactors      XMvar1, XMvar2: 25 fingers by 2 rows each
nfet pair      XMn1, XMn2: 16 fingers each
tail           XMtail in two halves of 32 fingers by 2 rows, joined in met4,
               XMdiode on the axis between them, vss rail below
============== ================================================================

Each bank bit has its pair of MIM capacitors outside the trunks, top plate on
the trunk and bottom plate in met3 under it to a collector beside the switch.
The switch sits on the axis, so bankNp and bankNn are drawn alike. Below each
switch, one row holds the four weak holds and the bit's inverter, between a
vdd track and a vss track.

The control and bias lanes run up the centre column in met3 from the bottom
edge, where vctrl, ib and band0 to band3 are labelled, so no control line
enters near the tank ports. The vss lane rises from the bottom rail and the
vdd lane falls from the top rail to feed the bank rows. Every transistor has
the generator's guard ring: p-taps on vss around the nfets and n-taps on vdd
around the pfets. vss is the only substrate tie.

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
XCfix          one 15 by 15 um plate,        two 15 by 4.92 um halves in
               tp on top                     opposite sense, 0.31 pF in all
============== ============================= ================================

The halves of Cfix put one bottom plate on each tank node, so the bottom
plate's capacitance to the substrate loads tp and tn alike. Cfix was reduced
because extraction adds tank capacitance (section 4).

3. Checks and extraction
========================

The figures of the drawn cell are given below, from ``signoff run
signoff/vco_core.toml`` at commit c6a4540.

=============================== ===============================================
Check                           Result
=============================== ===============================================
DRC, kit KLayout deck           no violation (antenna and density rules not run)
DRC, Magic full rules           no violation
LVS                             48 devices and 10 ports match
Area (vco_core.area_um2)        8112.5 um2 (70.6 by 114.9 um)
Wiring (vco_core.wiring_fF)     900.7 fF, capacitance only
core_band_overlap               97.7 MHz at ss_125C_1v71, extracted (least of
                                three corners)
Layout fault                    caught by LVS
Verdict                         SIGNOFF PASS
=============================== ===============================================

The extraction gives each tank node 231 fF of wiring (tp 230.6 fF, tn
231.5 fF), of which 42 fF lies between tp and tn, 82 to 84 fF between each
node and vdd, and 35 fF between each node and vss.

Magic writes every finger as its own transistor, 691 in all, and the benches
then run several times slower than on the schematic; the vco bench at the
slow corner did not finish in its 15 minutes. ``tools/merge_fingers.py``
therefore writes parallel fingers back as one instance with their summed
width, nf and junction areas, as the schematic gives them, and keeps every
capacitor that Magic extracted. The result, ``build/layout/vco_core.spice``,
is the ``extracted`` netlist of the core in both configurations, and sign-off
checks it against the schematic. Note that Magic gives the varactors'
vctrl junction area unevenly between XMvar1 and XMvar2, because their source
and drain are one net. That area loads only vctrl.

4. Schematic to extracted shift
===============================

The table below compares the schematic and the extracted core with the same
Cfix, from the vco bench by ``signoff sim`` at each corner. The extracted
runs are at commit 9dcdaf1. The schematic runs are at commit 5f763a1 with the
core's layout key taken out of a copy of the configuration. Gain is at VDD/2
in band 7.

=================== =================== =================== ===================
Figure              tt_025C_1v80        ss_125C_1v71        ff_n40C_1v89
=================== =================== =================== ===================
Bank, schematic     3.729 to 4.819 GHz  3.545 to 4.615 GHz  3.906 to 5.007 GHz
Bank, extracted     3.531 to 4.358 GHz  3.371 to 4.196 GHz  3.683 to 4.505 GHz
Low edge shift      -5.3%               -4.9%               -5.7%
High edge shift     -9.6%               -9.1%               -10.0%
Overlap, schematic  130.5 MHz           109.4 MHz           160.6 MHz
Overlap, extracted  116.5 MHz           98.5 MHz            141.9 MHz
Gain, schematic     274.2 MHz/V         261.4 MHz/V         303.5 MHz/V
Gain, extracted     232.5 MHz/V         222.8 MHz/V         255.8 MHz/V
=================== =================== =================== ===================

The high edge falls about twice as far as the low edge because the wiring is
a larger share of the tank with every bank switch open. With the original
15 by 15 um Cfix the extracted core covered only 3.341 to 4.025 GHz at
typical (core bench, commit 8226735, extracted), under the bank_high limit
of 4.03 GHz. Cfix was then cut from 0.46 pF to 0.31 pF, which centres the
extracted bank between the tight ends: bank_high at the slow corner lies
166 MHz above its limit and bank_low at the fast corner 167 MHz below its
limit. The extracted gain is within 2% of the gain that the loop was
designed from (232, 219 and 259 MHz/V for the schematic with the old Cfix,
vco bench at commit 744df09).

The core's own row, core_band_overlap, reads 116.0, 97.7 and 142.2 MHz at
tt, ss and ff (core bench by ``signoff sim`` at commit 9dcdaf1, extracted).
The schematic with the new Cfix misses bank_low at the fast corner (3.906
GHz), so the loop must be simulated with the extracted core.

5. Layout fault
===============

``tests/faults/cfix_plate_via.patch`` leaves out the via2 that takes each
Cfix bottom plate from its met3 strip down to the met2 crossing, so both
halves hang open. LVS of the drawn core catches it.
