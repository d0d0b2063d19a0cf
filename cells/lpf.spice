* ============================================================================
* lpf.spice : third-order loop filter, R2 in series with C2, C3
* ============================================================================

.subckt lpf vctrl vss

* ----------------------------------------------------------------------------
* Zero: R2 and C2
* ----------------------------------------------------------------------------
XR2      vctrl    zero     vss      sky130_fd_pr__res_high_po     w=1 l=31.42       $ 10.6 kohm: the pump unit resistor uses this segment
XC2A     zero     vss               sky130_fd_pr__cap_mim_m3_1    w=52.77 l=52.77   $ 5.6 pF: quarter of C2 = 22.4 pF
XC2B     zero     vss               sky130_fd_pr__cap_mim_m3_1    w=52.77 l=52.77   $ 5.6 pF: quarter of C2
XC2C     zero     vss               sky130_fd_pr__cap_mim_m3_1    w=52.77 l=52.77   $ 5.6 pF: quarter of C2
XC2D     zero     vss               sky130_fd_pr__cap_mim_m3_1    w=52.77 l=52.77   $ 5.6 pF: quarter of C2

* ----------------------------------------------------------------------------
* Pole: C3
* ----------------------------------------------------------------------------
* C3 = 1.18 pF counts the loads already on vctrl, so the MIM part is smaller.
* At 125 MHz with vctrl at vdd/2 the pump output adds 65 fF, the switched-off
* preset buffer 47 fF, the window monitor 1 fF, the route 20 fF (estimate) and
* the varactor port 0.47 pF, averaged over the running tank swing. The
* varactor part moves from 0.71 pF at vdd/4 to 0.22 pF at 3vdd/4, so C3 spans
* 1.42 pF to 0.93 pF across the window.
XC3      vctrl    vss               sky130_fd_pr__cap_mim_m3_1    w=16.84 l=16.84   $ 0.58 pF: C3 less the port loads

.ends lpf
