* ============================================================================
* vco_model.spice : behavioural oscillator, phase integrator with fitted f(vctrl)
* ============================================================================

* The phase net holds the excess phase in cycles (1 V per cycle) against a
* carrier, so it stays small and keeps full precision over a microsecond.
* The frequency is a cubic in vctrl fitted to the oscillator's tuning curve
* in the band in use, and vctrl is clamped to the range of the fit.
.subckt vco_model tp tn vctrl phase vdd vss
+ carrier=4e9 centre=0.9 f0=4e9 f1=150e6 f2=0 f3=0 vlow=0.45 vhigh=1.35
+ cvar=150f swing=0.5

* ----------------------------------------------------------------------------
* Control port
* ----------------------------------------------------------------------------
Cvar vctrl vss {cvar}
Bx   x     vss V = min(max(v(vctrl, vss), {vlow}), {vhigh}) - {centre}

* ----------------------------------------------------------------------------
* Phase integrator
* ----------------------------------------------------------------------------
* The 1 nF capacitor takes 1 nA per Hz of offset, and the leak resistor only
* gives the operating point a path to ground.
Cphase phase vss 1n
Rphase phase vss 1e15
Bphase vss phase I = 1e-9*({f0} + {f1}*v(x) + {f2}*v(x)^2 + {f3}*v(x)^3 - {carrier})*(time > 0)

* ----------------------------------------------------------------------------
* CML outputs
* ----------------------------------------------------------------------------
Btp tp vss V = v(vdd, vss) - {swing}/2*(1 + sin(6.283185307179586*({carrier}*time + v(phase, vss))))
Btn tn vss V = v(vdd, vss) - {swing}/2*(1 - sin(6.283185307179586*({carrier}*time + v(phase, vss))))
.ends vco_model
