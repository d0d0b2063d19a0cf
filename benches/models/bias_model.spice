* ============================================================================
* bias_model.spice : behavioural bias, ideal 20 uA outputs
* ============================================================================

.subckt bias_model ib_cp ib_preset ib_vco ib_buf1 ib_buf2 ib_pre ib_c2c ib_trk vdd vss
Icp     vdd ib_cp     20u
Ipreset vdd ib_preset 20u
Ivco    vdd ib_vco    20u
Ibuf1   vdd ib_buf1   20u
Ibuf2   vdd ib_buf2   20u
Ipre    vdd ib_pre    20u
Ic2c    vdd ib_c2c    20u
Itrk    vdd ib_trk    5u
.ends bias_model
