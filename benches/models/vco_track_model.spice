* ============================================================================
* vco_track_model.spice : behavioural oscillator with a tracking input
* ============================================================================

* As vco_model, with the tracking varactor's gain added: the frequency is the
* fitted cubic in vctrl plus kt (vtrack - vdd/2). offset shifts the whole
* curve, which stands for the die's drift since calibration.
.subckt vco_track_model tp tn vctrl vtrack phase vdd vss
+ carrier=4e9 centre=0.9 f0=4e9 f1=150e6 f2=0 f3=0 vlow=0.45 vhigh=1.35
+ cvar=150f kt=300e6 offset=0 ctrack=0 swing=0.5

* ----------------------------------------------------------------------------
* Control ports
* ----------------------------------------------------------------------------
Cvar   vctrl  vss {cvar}
Bx     x      vss V = min(max(v(vctrl, vss), {vlow}), {vhigh}) - {centre}
Btrack track  vss V = v(vtrack, vss) - v(vdd, vss)/2
Rtrack vtrack vss 1e15
Ctrack vtrack vss {max(ctrack, 1e-18)}

* ----------------------------------------------------------------------------
* Phase integrator
* ----------------------------------------------------------------------------
* The 1 nF capacitor takes 1 nA per Hz of offset, and the leak resistor only
* gives the operating point a path to ground. Powers are written as products,
* because ngspice's ^ returns |x|^3 for a negative x.
Cphase phase vss 1n
Rphase phase vss 1e15
Bphase vss phase I = 1e-9*({f0} + {f1}*v(x) + {f2}*v(x)*v(x) + {f3}*v(x)*v(x)*v(x)
+                         + {kt}*v(track) + {offset} - {carrier})*(time > 0)

* ----------------------------------------------------------------------------
* CML outputs
* ----------------------------------------------------------------------------
Btp tp vss V = v(vdd, vss) - {swing}/2*(1 + sin(6.283185307179586*({carrier}*time + v(phase, vss))))
Btn tn vss V = v(vdd, vss) - {swing}/2*(1 - sin(6.283185307179586*({carrier}*time + v(phase, vss))))
.ends vco_track_model
