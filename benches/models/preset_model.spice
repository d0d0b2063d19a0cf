* ============================================================================
* preset_model.spice : behavioural preset DAC, buffer and ladder taps
* ============================================================================

.subckt preset_model preset3 preset2 preset1 preset0 preset_en vctrl tap_lo tap_hi vref vmid ib vdd vss

* ----------------------------------------------------------------------------
* Bias input
* ----------------------------------------------------------------------------
Rib ib vss 30k

* ----------------------------------------------------------------------------
* Code
* ----------------------------------------------------------------------------
Bcode code vss V = 8*0.5*(1 + tanh((v(preset3, vss) - v(vdd, vss)/2)/0.05))
+                + 4*0.5*(1 + tanh((v(preset2, vss) - v(vdd, vss)/2)/0.05))
+                + 2*0.5*(1 + tanh((v(preset1, vss) - v(vdd, vss)/2)/0.05))
+                + 1*0.5*(1 + tanh((v(preset0, vss) - v(vdd, vss)/2)/0.05))
Benl enl vss V = 0.5*(1 + tanh((v(preset_en, vss) - v(vdd, vss)/2)/0.05))

* ----------------------------------------------------------------------------
* Buffer
* ----------------------------------------------------------------------------
* 1 kohm of output resistance settles C2 in about 25 ns.
Bdrive vss vctrl I = v(enl)*(v(vdd, vss)/4 + v(code)*v(vdd, vss)/30 - v(vctrl, vss))/1k

* ----------------------------------------------------------------------------
* Ladder taps
* ----------------------------------------------------------------------------
* The selected tap stays on vref with the buffer off, as in the cell.
Blo  lo  vss V = v(vdd, vss)/4
Bhi  hi  vss V = 3*v(vdd, vss)/4
Bsel sel vss V = v(vdd, vss)/4 + v(code)*v(vdd, vss)/30
Bmid mid vss V = v(vdd, vss)/2
Rlo  lo  tap_lo 10k
Rhi  hi  tap_hi 10k
Rsel sel vref   10k
Rmid mid vmid   10k
.ends preset_model
