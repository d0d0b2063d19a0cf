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
* C3 = 1.18 pF counts the loads already on vctrl, so the MIM part is smaller:
* pump output 0.09 pF, preset buffer 0.05 pF, window comparators 0.02 pF and
* varactor port 0.25 pF (estimates) leave 0.77 pF.
XC3      vctrl    vss               sky130_fd_pr__cap_mim_m3_1    w=19.47 l=19.47   $ 0.77 pF: C3 less the port loads

.ends lpf
