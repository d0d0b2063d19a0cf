* ============================================================================
* divider_model.spice : behavioural prescaler and counters, N = 2P + S
* ============================================================================

* Reads the excess phase of the oscillator model rather than its clock, so
* the run need not resolve 4 GHz edges. The excess phase is held at the
* counter release, and fb rises when the oscillator has run latency + k*N
* cycles since then, delayed by the divider's own delay. It stays high for
* `width` oscillator cycles, because the PFD sees the counters' short pulse.
.subckt divider_model phase p3 p2 p1 p0 s3 s2 s1 s0 rst_n fb vdd vss
+ carrier=4e9 release=20n latency=32 delay=300p width=2.6

* ----------------------------------------------------------------------------
* Modulus
* ----------------------------------------------------------------------------
Bmodulus modulus vss V =
+   2*( 8*0.5*(1 + tanh((v(p3, vss) - v(vdd, vss)/2)/0.05))
+     + 4*0.5*(1 + tanh((v(p2, vss) - v(vdd, vss)/2)/0.05))
+     + 2*0.5*(1 + tanh((v(p1, vss) - v(vdd, vss)/2)/0.05))
+     + 1*0.5*(1 + tanh((v(p0, vss) - v(vdd, vss)/2)/0.05)))
+   +   8*0.5*(1 + tanh((v(s3, vss) - v(vdd, vss)/2)/0.05))
+   +   4*0.5*(1 + tanh((v(s2, vss) - v(vdd, vss)/2)/0.05))
+   +   2*0.5*(1 + tanh((v(s1, vss) - v(vdd, vss)/2)/0.05))
+   +   1*0.5*(1 + tanh((v(s0, vss) - v(vdd, vss)/2)/0.05))

* ----------------------------------------------------------------------------
* Phase at release
* ----------------------------------------------------------------------------
Brun   run    vss V = 0.5*(1 + tanh((v(rst_n, vss) - v(vdd, vss)/2)/0.05))
Canchor anchor vss 1n
Banchor vss anchor I = 10*(v(phase, vss) - v(anchor))*(1 - v(run))

* ----------------------------------------------------------------------------
* Output
* ----------------------------------------------------------------------------
Bcycles cycles vss V = {carrier}*(time - {release} - {delay}) + v(phase, vss) - v(anchor) - {latency}
Bfb fbi vss V = v(vdd, vss)*v(run)*0.5*(1 + tanh(v(cycles)/0.05))
+   *0.5*(1 + tanh(sin(6.283185307179586*v(cycles)/v(modulus))/0.011))
+   *0.5*(1 + tanh(sin(6.283185307179586*({width} - v(cycles))/v(modulus))/0.011))
Rfb fbi fb 100
.ends divider_model
