.. ============================================================================
.. blocks.rst : block ports, levels and bias of the analog loop
.. ============================================================================

======================
Denim-Tank block ports
======================

1. Conventions
==============

Every block is one subcircuit in ``cells/NAME.spice``, with ``vdd vss`` as its
last two ports (``lpf`` and ``coil`` have ``vss`` only). Buses are listed most
significant bit first, so ``icp[5:0]`` appears as ``icp5 icp4 icp3 icp2 icp1
icp0``. Device sizes are in micrometres, because the kit sets ``scale=1e-6``.

Every MOSFET carries ``ad as pd ps``. For a single-finger device of width W the
source and drain areas are ``0.29*W`` and the perimeters ``2*(W+0.29)``; a
multi-finger device uses the shared-diffusion values of its own fingers. Wire
loads that no layout has given yet are capacitors named ``Cw_NET`` with the
comment ``est. wire``. They are removed once a block is drawn.

The bias block sources about 20 uA at typical from each ``ib_*`` output into
a diode-connected nfet_01v8 of the client, so an ``ib`` pin sits one
gate-source voltage above ``vss``. ib_cp, ib_preset and ib_vco follow the
beta multiplier (12.7 to 36 uA over the corners), and the CML outputs ib_buf1,
ib_buf2, ib_pre and ib_c2c come from a replica that holds VDD/2 across a
latch-width resistor (24 uA at typical).

CML nets swing from ``vdd`` down by about 0.5 V on each side. CMOS nets swing
rail to rail.

2. Ports
========

The table below gives each block's ports in subcircuit order.

============ ====================================================================== =====================================================
Block        Ports                                                                  Notes
============ ====================================================================== =====================================================
bias         ib_cp ib_preset ib_vco ib_buf1 ib_buf2 ib_pre ib_c2c ib_trk vdd vss    about 20 uA into each client diode, 5 uA on ib_trk
pfd          ref fb en up upb dn dnb vdd vss                                        ``en`` low holds both flip-flops in reset, outputs are pre-driver phases
cp           up upb dn dnb icp5 .. icp0 vctrl ib vdd vss                            Icp = code x 12.5 uA at 1.8 V, ratiometric
preset       preset3 .. preset0 preset_en vctrl tap_lo tap_hi vref vmid ib vdd vss  code k gives VDD/4 + k*VDD/30; output off when low; vref the selected tap, vmid VDD/2
vctrl_mon    vctrl tap_lo tap_hi ref in_window vdd vss                              high while tap_lo < vctrl < tap_hi
lpf          vctrl vss                                                              R2 in series with C2, C3 in parallel
vco_core     tp tn vctrl vtrack band3 .. band0 ib vdd vss                           frequency rises with the band code, vctrl and vtrack
coil         tp tn vss                                                              pi model, Q = 10 at 4 GHz, ideal elements
vco_buf      inp inn outp outn ib vdd vss                                           two copies: prescaler side and output side
prescaler    inp inn mc out ib vdd vss                                              ``mc`` high divides by 3, ``out`` is CMOS
counters     clk p3 .. p0 s3 .. s0 rst_n freeze mc fb residue3 .. residue0 vdd vss   N = 2P + S, ``fb`` high for 8 of the P counts
cml2cmos     inp inn out ib vdd vss                                                 CML divide-by-2, CMOS output at half the oscillator frequency
div4         in en rst_n clk_out vdd vss                                            last divide-by-2, ``en`` gates ``clk_out`` through a synchroniser, ``rst_n`` low clears it
lock_sampler up dn ref hit_up hit_dn vdd vss                                        samples on the falling edge of ``ref``
tracker      vctrl vref vmid track_en track_rst vtrack track_lo track_hi ib vdd vss integrates vctrl - vref onto vtrack; ``track_rst`` holds VDD/2
============ ====================================================================== =====================================================

3. Bench drive
==============

Benches feed every clock from a pulse source with 100 ps edges through 50 ohm,
and every code or control input from a source with 100 ps edges through
1 kohm, because the logic that will drive them is not built yet. Each block is
loaded by the input of the next stage, instantiated from its own cell.
