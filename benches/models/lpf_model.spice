* ============================================================================
* lpf_model.spice : ideal R2-C2-C3 loop filter
* ============================================================================

* C3 is the nominal 1.18 pF less the pump and varactor capacitance that the
* pump and oscillator models add on vctrl.
.subckt lpf_model vctrl vss
R2 vctrl zero 10.6k
C2 zero  vss  22.4p
C3 vctrl vss  1.0p
.ends lpf_model
