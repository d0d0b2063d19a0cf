* ============================================================================
* cp_model.spice : behavioural charge pump with 6-bit current code
* ============================================================================

* The current follows the ratiometric rule, code x 12.5 uA at 1.8 V, and
* folds off within about 0.15 V of either rail.
.subckt cp_model up upb dn dnb icp5 icp4 icp3 icp2 icp1 icp0 vctrl ib vdd vss

* ----------------------------------------------------------------------------
* Bias input
* ----------------------------------------------------------------------------
* Stands in for the client diode so the bias output sees a gate voltage.
Rib ib vss 30k

* ----------------------------------------------------------------------------
* Code and switches
* ----------------------------------------------------------------------------
Bcode code vss V = 32*0.5*(1 + tanh((v(icp5, vss) - v(vdd, vss)/2)/0.05))
+                + 16*0.5*(1 + tanh((v(icp4, vss) - v(vdd, vss)/2)/0.05))
+                +  8*0.5*(1 + tanh((v(icp3, vss) - v(vdd, vss)/2)/0.05))
+                +  4*0.5*(1 + tanh((v(icp2, vss) - v(vdd, vss)/2)/0.05))
+                +  2*0.5*(1 + tanh((v(icp1, vss) - v(vdd, vss)/2)/0.05))
+                +  1*0.5*(1 + tanh((v(icp0, vss) - v(vdd, vss)/2)/0.05))
Bupl upl vss V = 0.5*(1 + tanh((v(up, vss) - v(vdd, vss)/2)/0.05))
Bdnl dnl vss V = 0.5*(1 + tanh((v(dn, vss) - v(vdd, vss)/2)/0.05))

* ----------------------------------------------------------------------------
* Output current
* ----------------------------------------------------------------------------
Bout vss vctrl I = 12.5u*v(code)*v(vdd, vss)/1.8*(
+    v(upl)/(1 + exp(-(v(vdd, vctrl) - 0.15)/0.03))
+  - v(dnl)/(1 + exp(-(v(vctrl, vss) - 0.15)/0.03)))
Cout vctrl vss 30f
.ends cp_model
