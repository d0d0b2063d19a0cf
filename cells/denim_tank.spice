* ============================================================================
* denim_tank.spice : analog top of the Denim-Tank PLL
* ============================================================================

* The logic is not part of this level, so its codes and controls are ports.
* rst_n is the chip's power-on reset, shared with the logic. vctrl, vtrack,
* tp and tn are brought out as probes.
.subckt denim_tank ref_clk band3 band2 band1 band0 icp5 icp4 icp3 icp2 icp1 icp0
+ preset3 preset2 preset1 preset0 preset_en pfd_en p3 p2 p1 p0 s3 s2 s1 s0
+ cnt_rst_n freeze div_en rst_n clk_out fb residue3 residue2 residue1 residue0
+ hit_up hit_dn in_window track_en track_rst track_lo track_hi vctrl vtrack tp tn vdd vss

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
Xbias ib_cp ib_preset ib_vco ib_buf1 ib_buf2 ib_pre ib_c2c ib_trk vdd vss bias

* ----------------------------------------------------------------------------
* Phase detector, pump, preset and filter
* ----------------------------------------------------------------------------
Xpfd    ref_clk fb pfd_en up upb dn dnb vdd vss pfd
Xcp     up upb dn dnb icp5 icp4 icp3 icp2 icp1 icp0 vctrl ib_cp vdd vss cp
Xpreset preset3 preset2 preset1 preset0 preset_en vctrl tap_lo tap_hi vref vmid ib_preset vdd vss preset
Xmon    vctrl tap_lo tap_hi ref_clk in_window vdd vss vctrl_mon
Xlpf    vctrl vss lpf
Xlock   up dn ref_clk hit_up hit_dn vdd vss lock_sampler

* ----------------------------------------------------------------------------
* Temperature tracker
* ----------------------------------------------------------------------------
Xtrk  vctrl vref vmid track_en track_rst vtrack track_lo track_hi ib_trk vdd vss tracker

* ----------------------------------------------------------------------------
* Oscillator
* ----------------------------------------------------------------------------
Xvco  tp tn vctrl vtrack band3 band2 band1 band0 ib_vco vdd vss vco_core
Xcoil tp tn vss coil

* ----------------------------------------------------------------------------
* Feedback divider
* ----------------------------------------------------------------------------
Xbuf_pre  tp tn pre_p pre_n ib_buf1 vdd vss vco_buf
Xpre      pre_p pre_n mc pre_out ib_pre vdd vss prescaler
Xcounters pre_out p3 p2 p1 p0 s3 s2 s1 s0 cnt_rst_n freeze mc fb
+         residue3 residue2 residue1 residue0 vdd vss counters

* ----------------------------------------------------------------------------
* Fabric output
* ----------------------------------------------------------------------------
Xbuf_out tp tn out_p out_n ib_buf2 vdd vss vco_buf
Xc2c     out_p out_n clk_2g ib_c2c vdd vss cml2cmos
Xdiv4    clk_2g div_en rst_n clk_out vdd vss div4

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Cw_vctrl vctrl vss 40f  $ est. wire, pump to filter and varactor, 250 um
Cw_tp    tp    vss 10f  $ est. wire, tank to both buffers, 60 um
Cw_tn    tn    vss 10f  $ est. wire, tank to both buffers, 60 um
Cw_fb    fb    vss 25f  $ est. wire, counters to PFD, 150 um
Cw_vref  vref  vss 10f  $ est. wire, preset to tracker, 60 um
Cw_vtrk  vtrack vss 20f $ est. wire, tracker to the core's tracking pair, 120 um
Cw_mc    mc    vss 5f   $ est. wire, counters to prescaler, kept short
.ends denim_tank
