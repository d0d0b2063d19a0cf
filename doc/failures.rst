.. ============================================================================
.. failures.rst : design failures met, with cause and fix
.. ============================================================================

==========================
Denim-Tank design failures
==========================

Each failure below was met in a simulation of the schematic. It is given with
its cause and its fix, or with the attempts made where the limit is still
missed.

1. Oscillator
=============

1.1 Kit multiplier ignored
--------------------------
``mult=`` on the kit's nfet, pfet and MIM devices gave the same current or
capacitance as one device under the continuous models. Every repeated device
now uses ``nf=`` or repeated instances, and no cell relies on ``mult=``.

1.2 Bank far too high
---------------------
The first bank tuned from 6.8 to 8.5 GHz, because the fixed tank capacitance
was too small for the coil. The coil was raised to 1.5 nH and a fixed MIM
capacitor placed across the tank.

1.3 Tail in triode at the slow corner
-------------------------------------
With standard-threshold nfets in the cross-coupled pair, the pair's gate-source
voltage left the tail without headroom at ss_125C_1v71. The pair now uses
nfet_01v8_lvt.

1.4 Varactor tuning only below VDD/2
------------------------------------
With the tank common mode near VDD/2 and the body effect on the varactor, the
channel never formed in the upper half of the window. The varactor is now an
lvt device and the wide pfet pair lifts the common mode to about 1.1 V. The top
quarter of the window is still flat on the lowest bands.

1.5 Low-threshold pfet at minimum length
----------------------------------------
A pfet_01v8_lvt at l = 0.15 made ngspice exit with code 1 and no message. The
device is not used.

1.6 Drift reserve missed over temperature
-----------------------------------------
The drift bench calibrates at one supply and temperature extreme and runs at
the others. At 1.71 V and typical process the lock voltage moves 0.47 V from
−40 to 125 °C, because the tank common mode rises 0.13 V as the pfet threshold
falls and the varactor threshold moves as well. The plan reserves 0.2 V. The
row drift_reserve is missed, and stays in the pending list. Three attempts are
recorded, each with the drift bench at tt_025C_1v80, schematic:

1. lvt varactor with the wide pfet pair (the design as built): −378 mV, a
   bound only, since 4 of the 12 cases miss 4.000 GHz inside the window.
2. plain nfet_01v8 varactor: the shift falls to 0.43 V and the upper window
   flattens further. Not kept.
3. common-mode feedback holding the tank at 0.6 VDD through an lvt pfet header:
   the common mode held within 25 mV, but the frequency at fixed vctrl fell
   4% and the feedback loop took 60 ns to settle. Not kept.

A fix needs the plan to change: a larger reserve with wider bands, or a
calibration that follows temperature.
