* ============================================================================
* cp.spice : current-steering charge pump with 6-bit DAC
* ============================================================================

.subckt cp up upb dn dnb icp5 icp4 icp3 icp2 icp1 icp0 vctrl ib vdd vss

* ----------------------------------------------------------------------------
* Bias from ib
* ----------------------------------------------------------------------------
* Analog pfets are the lvt flavour, because the standard pfet_01v8 threshold
* rises past 1 V at long channels and leaves no headroom at 1.71 V.
XM1    ib             ib             vss            vss  sky130_fd_pr__nfet_01v8     w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1              $ 4/1: diode for the 20 uA bias input
XM2    pbias          ib             vss            vss  sky130_fd_pr__nfet_01v8     w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1              $ 4/1: 20 uA into the pfet bias diode
XM3    pbias          pbias          vdd            vdd  sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1            $ 8/1 lvt: pfet bias diode at 20 uA

* ----------------------------------------------------------------------------
* Unit current reference
* ----------------------------------------------------------------------------
XR1    ladder1        vss            vss                 sky130_fd_pr__res_high_po   w=1 l=31.42                                               $ R2 segment, 10 uA ladder
XR2    ladder2        ladder1        vss                 sky130_fd_pr__res_high_po   w=1 l=31.42                                               $ R2 segment, 10 uA ladder
XR3    ladder3        ladder2        vss                 sky130_fd_pr__res_high_po   w=1 l=31.42                                               $ R2 segment, 10 uA ladder
XR4    ladder4        ladder3        vss                 sky130_fd_pr__res_high_po   w=1 l=31.42                                               $ R2 segment, 10 uA ladder
XR5    ladder5        ladder4        vss                 sky130_fd_pr__res_high_po   w=1 l=31.42                                               $ R2 segment, 10 uA ladder
XR6    ladder6        ladder5        vss                 sky130_fd_pr__res_high_po   w=1 l=31.42                                               $ R2 segment, 10 uA ladder
XR7    ladder7        ladder6        vss                 sky130_fd_pr__res_high_po   w=1 l=31.42                                               $ R2 segment, 10 uA ladder
XR8    ladder8        ladder7        vss                 sky130_fd_pr__res_high_po   w=1 l=31.42                                               $ R2 segment, 10 uA ladder
XR9    ladder9        ladder8        vss                 sky130_fd_pr__res_high_po   w=1 l=31.42                                               $ R2 segment, 10 uA ladder
XR10   ladder10       ladder9        vss                 sky130_fd_pr__res_high_po   w=1 l=31.42                                               $ R2 segment, 10 uA ladder
XR11   ladder11       ladder10       vss                 sky130_fd_pr__res_high_po   w=1 l=31.42                                               $ R2 segment, 10 uA ladder
XR12   ladder12       ladder11       vss                 sky130_fd_pr__res_high_po   w=1 l=31.42                                               $ R2 segment, 10 uA ladder
XR13   ladder13       ladder12       vss                 sky130_fd_pr__res_high_po   w=1 l=31.42                                               $ R2 segment, 10 uA ladder
XR14   ladder14       ladder13       vss                 sky130_fd_pr__res_high_po   w=1 l=31.42                                               $ R2 segment, 10 uA ladder
XR15   ladder_half    ladder14       vss                 sky130_fd_pr__res_high_po   w=1 l=15.71                                               $ half an R2 segment, taps 14.5/17 of vdd
XR25   ladder15       ladder_half    vss                 sky130_fd_pr__res_high_po   w=1 l=15.71                                               $ half an R2 segment
XR16   ladder16       ladder15       vss                 sky130_fd_pr__res_high_po   w=1 l=31.42                                               $ R2 segment, 10 uA ladder
XR17   vdd            ladder16       vss                 sky130_fd_pr__res_high_po   w=1 l=31.42                                               $ R2 segment, 10 uA ladder
* ladder12 sits at 12/17 of vdd, so the loop holds 5/17 of vdd across XR20:
* 50 uA at 1.8 V, proportional to vdd/R2.
XR20   vdd            ref_source     vss                 sky130_fd_pr__res_high_po   w=1 l=31.42                                               $ R2 segment, sets 50 uA at 1.8 V
XM10   ref_tail       ib             vss            vss  sky130_fd_pr__nfet_01v8     w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1              $ 2/1: 10 uA tail of the reference amplifier
XM11   ref_mirror     ladder12       ref_tail       vss  sky130_fd_pr__nfet_01v8     w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1            $ 4/0.5: nfet pair, input at 12/17 of vdd
XM12   ref_gate       ref_source     ref_tail       vss  sky130_fd_pr__nfet_01v8     w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1            $ 4/0.5: nfet pair, input at 12/17 of vdd
XM13   ref_mirror     ref_mirror     vdd            vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1              $ 4/1 lvt: mirror load
XM14   ref_gate       ref_mirror     vdd            vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1              $ 4/1 lvt: mirror load
XC1    ref_gate       vdd                                sky130_fd_pr__cap_mim_m3_1  w=15 l=15                                                 $ 0.5 pF: dominant pole of the reference loop
XM15   ref_diode      ref_gate       ref_source     vdd  sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 nf=1         $ 40/0.5 lvt: low gate drive keeps the amplifier in range
XM16   ref_diode      ref_diode      vss            vss  sky130_fd_pr__nfet_01v8     w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1           $ 16/1: 50 uA reference diode, 16 units of 1/1

* ----------------------------------------------------------------------------
* Current DAC, 3.125 uA a unit
* ----------------------------------------------------------------------------
* The DAC current flows in XM32, a quarter of the UP source, so the pump
* delivers code x 12.5 uA. The servo sets DN to match UP.
XM20   dac0           ref_diode      vss            vss  sky130_fd_pr__nfet_01v8     w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1              $ 1/1: bit 0, 1 units of the reference
XM21   up_bias        icp0           dac0           vss  sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1       $ 0.5/0.15: bit 0 switch, drop below 20 mV
XM22   dac1           ref_diode      vss            vss  sky130_fd_pr__nfet_01v8     w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1              $ 2/1: bit 1, 2 units of the reference
XM23   up_bias        icp1           dac1           vss  sky130_fd_pr__nfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1           $ 1/0.15: bit 1 switch, drop below 20 mV
XM24   dac2           ref_diode      vss            vss  sky130_fd_pr__nfet_01v8     w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1              $ 4/1: bit 2, 4 units of the reference
XM25   up_bias        icp2           dac2           vss  sky130_fd_pr__nfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1           $ 2/0.15: bit 2 switch, drop below 20 mV
XM26   dac3           ref_diode      vss            vss  sky130_fd_pr__nfet_01v8     w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1            $ 8/1: bit 3, 8 units of the reference
XM27   up_bias        icp3           dac3           vss  sky130_fd_pr__nfet_01v8     w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1           $ 4/0.15: bit 3 switch, drop below 20 mV
XM28   dac4           ref_diode      vss            vss  sky130_fd_pr__nfet_01v8     w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1           $ 16/1: bit 4, 16 units of the reference
XM29   up_bias        icp4           dac4           vss  sky130_fd_pr__nfet_01v8     w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1         $ 8/0.15: bit 4 switch, drop below 20 mV
XM30   dac5           ref_diode      vss            vss  sky130_fd_pr__nfet_01v8     w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 nf=1           $ 32/1: bit 5, 32 units of the reference
XM31   up_bias        icp5           dac5           vss  sky130_fd_pr__nfet_01v8     w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1        $ 16/0.15: bit 5 switch, drop below 20 mV
XM32   up_bias        up_bias        vdd            vdd  sky130_fd_pr__pfet_01v8_lvt w=160 l=2 ad=23.2 as=29 pd=162.32 ps=202.9 nf=8           $ 160/2 lvt in 8 fingers: UP bias diode, a quarter of XM40

* ----------------------------------------------------------------------------
* Output current sources
* ----------------------------------------------------------------------------
XM40   up_source      up_bias        vdd            vdd  sky130_fd_pr__pfet_01v8_lvt w=640 l=2 ad=92.8 as=98.6 pd=649.28 ps=689.86 nf=32       $ 640/2 lvt in 32 fingers: 400 uA UP source, 2.5/17 of vdd across it
XM41   dn_sink        dn_bias        vss            vss  sky130_fd_pr__nfet_01v8     w=64 l=1 ad=9.28 as=11.6 pd=66.32 ps=82.9 nf=8            $ 64/1 in 8 fingers: 400 uA DN sink, long for flicker

* ----------------------------------------------------------------------------
* Steering switches
* ----------------------------------------------------------------------------
XM42   vctrl          up_on          up_source      vdd  sky130_fd_pr__pfet_01v8_lvt w=64 l=0.35 ad=9.28 as=11.6 pd=66.32 ps=82.9 nf=8         $ 64/0.35 lvt in 8 fingers: UP to the filter, wide for headroom at 3VDD/4
XM43   off_branch     up_off         up_source      vdd  sky130_fd_pr__pfet_01v8_lvt w=64 l=0.35 ad=9.28 as=11.6 pd=66.32 ps=82.9 nf=8         $ 64/0.35 lvt in 8 fingers: UP to the off branch, matches XM42
XM44   vctrl          dn_on          dn_sink        vss  sky130_fd_pr__nfet_01v8     w=8 l=0.15 ad=1.16 as=1.74 pd=8.58 ps=12.87 nf=4          $ 8/0.15 in 4 fingers: DN from the filter, small channel charge
XM45   off_branch     dn_off         dn_sink        vss  sky130_fd_pr__nfet_01v8     w=8 l=0.15 ad=1.16 as=1.74 pd=8.58 ps=12.87 nf=4          $ 8/0.15 in 4 fingers: DN from the off branch, matches XM44

* ----------------------------------------------------------------------------
* Replica at one quarter
* ----------------------------------------------------------------------------
* XR21 to XR24 tie the replica node to off_branch and hold its gain near 25,
* so the servo loop has one dominant pole at dn_bias. The servo compares the
* replica with vctrl, not off_branch: against off_branch it also balances
* with off_branch collapsed to vss.
XM50   replica_up     up_bias        vdd            vdd  sky130_fd_pr__pfet_01v8_lvt w=160 l=2 ad=23.2 as=29 pd=162.32 ps=202.9 nf=8           $ 160/2 lvt in 8 fingers: quarter of XM40
XM51   replica        up_low         replica_up     vdd  sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=2.32 as=4.64 pd=16.58 ps=33.16 nf=2        $ 16/0.35 lvt in 2 fingers: quarter of XM42, gate on up_low as XM42
XM52   replica        vdd            replica_dn     vss  sky130_fd_pr__nfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1           $ 2/0.15: one finger of XM44, held on
XM53   replica_dn     dn_bias        vss            vss  sky130_fd_pr__nfet_01v8     w=16 l=1 ad=2.32 as=4.64 pd=16.58 ps=33.16 nf=2           $ 16/1 in 2 fingers: quarter of XM41
XR21   replica        replica1       vss                 sky130_fd_pr__res_high_po   w=1 l=31.42                                               $ R2 segment, four set the replica node gain
XR22   replica1       replica2       vss                 sky130_fd_pr__res_high_po   w=1 l=31.42                                               $ R2 segment
XR23   replica2       replica3       vss                 sky130_fd_pr__res_high_po   w=1 l=31.42                                               $ R2 segment
XR24   replica3       off_branch     vss                 sky130_fd_pr__res_high_po   w=1 l=31.42                                               $ R2 segment

* ----------------------------------------------------------------------------
* Off-branch buffer
* ----------------------------------------------------------------------------
XM60   buffer_ntail   ib             vss            vss  sky130_fd_pr__nfet_01v8     w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1              $ 4/1: 20 uA nfet tail
XM61   buffer_nmirror vctrl          buffer_ntail   vss  sky130_fd_pr__nfet_01v8     w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1            $ 4/0.5: nfet pair, upper half of the range
XM62   off_branch     off_branch     buffer_ntail   vss  sky130_fd_pr__nfet_01v8     w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1            $ 4/0.5: nfet pair, upper half of the range
XM63   buffer_nmirror buffer_nmirror vdd            vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1              $ 4/1 lvt: mirror load of the nfet pair
XM64   off_branch     buffer_nmirror vdd            vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1              $ 4/1 lvt: mirror load of the nfet pair
XM65   buffer_ptail   pbias          vdd            vdd  sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1            $ 8/1 lvt: 20 uA pfet tail
XM66   buffer_pmirror vctrl          buffer_ptail   vdd  sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1          $ 8/0.5 lvt: pfet pair, lower half of the range
XM67   off_branch     off_branch     buffer_ptail   vdd  sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1          $ 8/0.5 lvt: pfet pair, lower half of the range
XM68   buffer_pmirror buffer_pmirror vss            vss  sky130_fd_pr__nfet_01v8     w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1              $ 2/1: mirror load of the pfet pair
XM69   off_branch     buffer_pmirror vss            vss  sky130_fd_pr__nfet_01v8     w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1              $ 2/1: mirror load of the pfet pair
XC2    off_branch     vss                                sky130_fd_pr__cap_mim_m3_1  w=44.6 l=44.6                                             $ 4 pF: holds vx through unbalanced pulses, little left for the next cycle

* ----------------------------------------------------------------------------
* Replica servo
* ----------------------------------------------------------------------------
XM70   servo_ntail    ib             vss            vss  sky130_fd_pr__nfet_01v8     w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1              $ 1/1: 5 uA nfet tail, slow servo
XM71   servo_n1       replica        servo_ntail    vss  sky130_fd_pr__nfet_01v8     w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1            $ 4/0.5: nfet pair, upper half of the range
XM72   servo_n2       vctrl          servo_ntail    vss  sky130_fd_pr__nfet_01v8     w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1            $ 4/0.5: nfet pair, upper half of the range
XM73   servo_n1       servo_n1       vdd            vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1              $ 2/1 lvt: diode, folds the pair current
XM74   servo_n2       servo_n2       vdd            vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1              $ 2/1 lvt: diode, folds the pair current
XM75   dn_bias        servo_n1       vdd            vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1              $ 2/1 lvt: sources into the output
XM76   servo_fold1    servo_n2       vdd            vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1              $ 2/1 lvt: turns the pair current down
XM77   servo_fold1    servo_fold1    vss            vss  sky130_fd_pr__nfet_01v8     w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1              $ 1/1: diode of the output sink
XM78   dn_bias        servo_fold1    vss            vss  sky130_fd_pr__nfet_01v8     w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1              $ 1/1: sinks from the output
XM80   servo_ptail    pbias          vdd            vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1              $ 2/1 lvt: 5 uA pfet tail, slow servo
XM81   servo_p1       replica        servo_ptail    vdd  sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1          $ 8/0.5 lvt: pfet pair, lower half of the range
XM82   servo_p2       vctrl          servo_ptail    vdd  sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1          $ 8/0.5 lvt: pfet pair, lower half of the range
XM83   servo_p1       servo_p1       vss            vss  sky130_fd_pr__nfet_01v8     w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1              $ 1/1: diode, folds the pair current
XM84   servo_p2       servo_p2       vss            vss  sky130_fd_pr__nfet_01v8     w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1              $ 1/1: diode, folds the pair current
XM85   dn_bias        servo_p1       vss            vss  sky130_fd_pr__nfet_01v8     w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1              $ 1/1: sinks from the output
XM86   servo_fold2    servo_p2       vss            vss  sky130_fd_pr__nfet_01v8     w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1              $ 1/1: turns the pair current up
XM87   servo_fold2    servo_fold2    vdd            vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1              $ 2/1 lvt: diode of the output source
XM88   dn_bias        servo_fold2    vdd            vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1              $ 2/1 lvt: sources into the output
XC3    dn_bias        vss                                sky130_fd_pr__cap_mim_m3_1  w=44.6 l=44.6                                             $ 4 pF: dominant pole of the servo loop

* ----------------------------------------------------------------------------
* UP switch drivers
* ----------------------------------------------------------------------------
* Both UP gates pull low to up_low, not vss, and the replica sets up_low so
* that up_source sits at ladder_half wherever vctrl is.
* An nfet pull to up_low conducts only once its gate is a threshold above
* up_low, which spans 0.4 to 1.0 V over the corners, so the UP window moved
* with up_low. A pfet pass from a local inverter of the same phase starts
* each pull at once, and the nfet finishes it below the pfet's reach.
XM100  up_on          up             up_low         vss  sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1        $ 16/0.15 lvt: holds the gate at up_low through the pulse
XM101  up_on          up             vdd            vdd  sky130_fd_pr__pfet_01v8     w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58 nf=1        $ 14/0.15: turns the on-branch pfet off, ends the UP window
XM102  up_off         upb            up_low         vss  sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1        $ 16/0.15 lvt: as XM100, on the off gate
XM103  up_off         upb            vdd            vdd  sky130_fd_pr__pfet_01v8     w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1        $ 16/0.15: turns the off-branch pfet off
XM119  up_on          up_n           up_low         vdd  sky130_fd_pr__pfet_01v8     w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1        $ 16/0.15: pass, pulls the on gate from vdd
XM120  up_off         upb_n          up_low         vdd  sky130_fd_pr__pfet_01v8     w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1        $ 16/0.15: pass, pulls the off gate from vdd
XM121  up_n           up             vss            vss  sky130_fd_pr__nfet_01v8     w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1           $ 4/0.15: fast fall of the pass gate on the up rise
XM122  up_n           up             vdd            vdd  sky130_fd_pr__pfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1           $ 2/0.15: light load on up
XM123  upb_n          upb            vss            vss  sky130_fd_pr__nfet_01v8     w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1           $ 4/0.15: as XM121, on upb
XM124  upb_n          upb            vdd            vdd  sky130_fd_pr__pfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1           $ 2/0.15: as XM122, on upb

* ----------------------------------------------------------------------------
* DN switch drivers
* ----------------------------------------------------------------------------
* The on gates switch on fast and off slowly, so each pair makes before it
* breaks. XM106 and XM107 set where the DN window sits against UP: a light
* XM107 lets dnb rise early and a stronger XM106 ends the window before a low
* dn_sink can stretch it. Both were set at the five corners together, since
* a stronger XM106 alone pushed the charge slope at VDD/4 past 1.1 Icp.
XM104  dn_off         dn             vss            vss  sky130_fd_pr__nfet_01v8     w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1         $ 6/0.15: fall starts the DN window, balances UP
XM105  dn_off         dn             vdd            vdd  sky130_fd_pr__pfet_01v8     w=17 l=0.15 ad=4.93 as=4.93 pd=34.58 ps=34.58 nf=1        $ 17/0.15: fast rise turns the off-branch nfet back on
XM106  dn_on          dnb            vss            vss  sky130_fd_pr__nfet_01v8     w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1        $ 12/0.15: fall ends the DN window, sharp enough that dn_sink moves it little
XM107  dn_on          dnb            vdd            vdd  sky130_fd_pr__pfet_01v8     w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1         $ 6/0.15: light load on dnb, balances the DN window against UP

* ----------------------------------------------------------------------------
* UP switch gate level
* ----------------------------------------------------------------------------
* The amplifier holds replica_up, and with it up_source, at ladder_half, 2.5/17
* of vdd below vdd (0.25 V at 1.71 V). That clears the UP source's Vdsat at
* every corner and leaves the switches 0.18 V at 3VDD/4; a full segment less
* cost up to 14% of Icp hot. The switches are 64 um wide so they need less
* overdrive there. At 32 um they ran deep in triode, and a DN lead that pulled
* vctrl down raised the UP charge, which cut the charge slope to 0.75 Icp.
* Each UP pulse dumps the gate charge of XM42 and XM43 into up_low. The
* output stage is eight times the pair current so the pulses move up_low
* little from its DC level in the first cycles.
XM110  gate_tail      ib             vss            vss  sky130_fd_pr__nfet_01v8     w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1              $ 4/1: 20 uA tail
XM111  gate_n1        replica_up     gate_tail      vss  sky130_fd_pr__nfet_01v8     w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1            $ 4/0.5: nfet pair, inputs near vdd
XM112  gate_n2        ladder_half    gate_tail      vss  sky130_fd_pr__nfet_01v8     w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1            $ 4/0.5: nfet pair, inputs near vdd
XM113  gate_n1        gate_n1        vdd            vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1              $ 2/1 lvt: diode, folds the pair current
XM114  gate_n2        gate_n2        vdd            vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1              $ 2/1 lvt: diode, folds the pair current
XM115  up_low         gate_n2        vdd            vdd  sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1           $ 16/1 lvt: eight times the pair current into up_low
XM116  gate_fold      gate_n1        vdd            vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1              $ 2/1 lvt: turns the pair current down
XM117  gate_fold      gate_fold      vss            vss  sky130_fd_pr__nfet_01v8     w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1              $ 1/1: diode of the output sink
XM118  up_low         gate_fold      vss            vss  sky130_fd_pr__nfet_01v8     w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1            $ 8/1: eight times the pair current out of up_low
XC4    up_low         vss                                sky130_fd_pr__cap_mim_m3_1  w=44.6 l=44.6                                             $ 4 pF: dominant pole, takes the gate charge of XM42 and XM43

.ends cp
