* ============================================================================
* tracker.spice : temperature tracking integrator and range-end comparators
* ============================================================================

.subckt tracker vctrl vref vmid track_en track_rst vtrack track_lo track_hi ib vdd vss

* ----------------------------------------------------------------------------
* Bias, 5 uA in from ib_trk
* ----------------------------------------------------------------------------
* Ratios are whole repeated units, since a wide or multi-finger kit device does
* not carry the current of its units at these widths.
XM1A   ib             ib             vss            vss  sky130_fd_pr__nfet_01v8     w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1              $ 2/4: diode, one of ten 0.5 uA units
XM1B   ib             ib             vss            vss  sky130_fd_pr__nfet_01v8     w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1              $ 2/4: diode, one of ten 0.5 uA units
XM1C   ib             ib             vss            vss  sky130_fd_pr__nfet_01v8     w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1              $ 2/4: diode, one of ten 0.5 uA units
XM1D   ib             ib             vss            vss  sky130_fd_pr__nfet_01v8     w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1              $ 2/4: diode, one of ten 0.5 uA units
XM1E   ib             ib             vss            vss  sky130_fd_pr__nfet_01v8     w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1              $ 2/4: diode, one of ten 0.5 uA units
XM1F   ib             ib             vss            vss  sky130_fd_pr__nfet_01v8     w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1              $ 2/4: diode, one of ten 0.5 uA units
XM1G   ib             ib             vss            vss  sky130_fd_pr__nfet_01v8     w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1              $ 2/4: diode, one of ten 0.5 uA units
XM1H   ib             ib             vss            vss  sky130_fd_pr__nfet_01v8     w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1              $ 2/4: diode, one of ten 0.5 uA units
XM1J   ib             ib             vss            vss  sky130_fd_pr__nfet_01v8     w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1              $ 2/4: diode, one of ten 0.5 uA units
XM1K   ib             ib             vss            vss  sky130_fd_pr__nfet_01v8     w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1              $ 2/4: diode, one of ten 0.5 uA units
XM2    pbias          ib             vss            vss  sky130_fd_pr__nfet_01v8     w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1              $ 2/4: 0.5 uA into the pfet bias diode
XM3    pbias          pbias          vdd            vdd  sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1            $ 8/4 lvt: pfet bias diode, wide for headroom at ss cold

* ----------------------------------------------------------------------------
* Threshold string, 30 segments
* ----------------------------------------------------------------------------
* Node strN sits at N/30 of vdd: th_lo is str3 (vdd/10), th_sel is str13 and
* th_hi is str27 (9vdd/10). th_sel lies halfway between preset codes 5 and 6.
XR1    str1           vss            vss                 sky130_fd_pr__res_high_po   w=0.35 l=29.5                                             $ 30 kohm: 2 uA string current
XR2    str2           str1           vss                 sky130_fd_pr__res_high_po   w=0.35 l=29.5                                             $ 30 kohm segment
XR3    th_lo          str2           vss                 sky130_fd_pr__res_high_po   w=0.35 l=29.5                                             $ 30 kohm segment
XR4    str4           th_lo          vss                 sky130_fd_pr__res_high_po   w=0.35 l=29.5                                             $ 30 kohm segment
XR5    str5           str4           vss                 sky130_fd_pr__res_high_po   w=0.35 l=29.5                                             $ 30 kohm segment
XR6    str6           str5           vss                 sky130_fd_pr__res_high_po   w=0.35 l=29.5                                             $ 30 kohm segment
XR7    str7           str6           vss                 sky130_fd_pr__res_high_po   w=0.35 l=29.5                                             $ 30 kohm segment
XR8    str8           str7           vss                 sky130_fd_pr__res_high_po   w=0.35 l=29.5                                             $ 30 kohm segment
XR9    str9           str8           vss                 sky130_fd_pr__res_high_po   w=0.35 l=29.5                                             $ 30 kohm segment
XR10   str10          str9           vss                 sky130_fd_pr__res_high_po   w=0.35 l=29.5                                             $ 30 kohm segment
XR11   str11          str10          vss                 sky130_fd_pr__res_high_po   w=0.35 l=29.5                                             $ 30 kohm segment
XR12   str12          str11          vss                 sky130_fd_pr__res_high_po   w=0.35 l=29.5                                             $ 30 kohm segment
XR13   th_sel         str12          vss                 sky130_fd_pr__res_high_po   w=0.35 l=29.5                                             $ 30 kohm segment
XR14   str14          th_sel         vss                 sky130_fd_pr__res_high_po   w=0.35 l=29.5                                             $ 30 kohm segment
XR15   str15          str14          vss                 sky130_fd_pr__res_high_po   w=0.35 l=29.5                                             $ 30 kohm segment
XR16   str16          str15          vss                 sky130_fd_pr__res_high_po   w=0.35 l=29.5                                             $ 30 kohm segment
XR17   str17          str16          vss                 sky130_fd_pr__res_high_po   w=0.35 l=29.5                                             $ 30 kohm segment
XR18   str18          str17          vss                 sky130_fd_pr__res_high_po   w=0.35 l=29.5                                             $ 30 kohm segment
XR19   str19          str18          vss                 sky130_fd_pr__res_high_po   w=0.35 l=29.5                                             $ 30 kohm segment
XR20   str20          str19          vss                 sky130_fd_pr__res_high_po   w=0.35 l=29.5                                             $ 30 kohm segment
XR21   str21          str20          vss                 sky130_fd_pr__res_high_po   w=0.35 l=29.5                                             $ 30 kohm segment
XR22   str22          str21          vss                 sky130_fd_pr__res_high_po   w=0.35 l=29.5                                             $ 30 kohm segment
XR23   str23          str22          vss                 sky130_fd_pr__res_high_po   w=0.35 l=29.5                                             $ 30 kohm segment
XR24   str24          str23          vss                 sky130_fd_pr__res_high_po   w=0.35 l=29.5                                             $ 30 kohm segment
XR25   str25          str24          vss                 sky130_fd_pr__res_high_po   w=0.35 l=29.5                                             $ 30 kohm segment
XR26   str26          str25          vss                 sky130_fd_pr__res_high_po   w=0.35 l=29.5                                             $ 30 kohm segment
XR27   th_hi          str26          vss                 sky130_fd_pr__res_high_po   w=0.35 l=29.5                                             $ 30 kohm segment
XR28   str28          th_hi          vss                 sky130_fd_pr__res_high_po   w=0.35 l=29.5                                             $ 30 kohm segment
XR29   str29          str28          vss                 sky130_fd_pr__res_high_po   w=0.35 l=29.5                                             $ 30 kohm segment
XR30   vdd            str29          vss                 sky130_fd_pr__res_high_po   w=0.35 l=29.5                                             $ 30 kohm segment

* ----------------------------------------------------------------------------
* Half select, vref against th_sel
* ----------------------------------------------------------------------------
* Below th_sel the pfet half takes the inputs and above it the nfet half, because
* neither pair alone has headroom over vdd/4 to 3vdd/4 at 1.71 V and -40 C.
XM10   sel_tail       ib             vss            vss  sky130_fd_pr__nfet_01v8     w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1              $ 2/4: 0.5 uA tail
XM11   sel_diode      vref           sel_tail       vss  sky130_fd_pr__nfet_01v8     w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1              $ 2/1: pair, vref on the diode side
XM12   sel_out        th_sel         sel_tail       vss  sky130_fd_pr__nfet_01v8     w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1              $ 2/1: pair
XM13   sel_diode      sel_diode      vdd            vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1              $ 2/1 lvt: mirror diode
XM14   sel_out        sel_diode      vdd            vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1              $ 2/1 lvt: mirror, high while vref is above th_sel
XM15   sel_stage      sel_out        vdd            vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1              $ 2/2 lvt: second stage, long so that it leaks little at 125 C
XM16   sel_stage      ib             vss            vss  sky130_fd_pr__nfet_01v8     w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1              $ 2/4: 0.5 uA load
XM17   sel            sel_stage      vss            vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1    $ 0.42/0.15: static inverter, sel high picks the nfet half
XM18   sel            sel_stage      vdd            vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1    $ 0.84/0.15: static inverter

* ----------------------------------------------------------------------------
* Transconductor, nfet half
* ----------------------------------------------------------------------------
* gm is 2 / (8 (Rdeg + 2/gm of the pair)), about 0.75 uS, with the pair's 2/gm near
* 200 kohm at 0.5 uA. The mirrors below scale the output to an eighth.
XM20   nsource_ctrl   ib             ntail_ctrl     vss  sky130_fd_pr__nfet_01v8     w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1              $ 2/4: 0.5 uA tail
XM21   ntail_ctrl     sel            vss            vss  sky130_fd_pr__nfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1           $ 1/0.15: tail switch
XM22   nsource_ref    ib             ntail_ref      vss  sky130_fd_pr__nfet_01v8     w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1              $ 2/4: 0.5 uA tail
XM23   ntail_ref      sel            vss            vss  sky130_fd_pr__nfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1           $ 1/0.15: tail switch
XM24   nload_ctrl     vctrl          nsource_ctrl   vss  sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1              $ 2/1 lvt: pair, small gate load on vctrl
XM25   nload_ref      vref           nsource_ref    vss  sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1              $ 2/1 lvt: pair
XR40   nsource_ctrl   nsource_ref    vss                 sky130_fd_pr__res_high_po   w=0.35 l=135                                              $ 136 kohm: Rdeg of the nfet half
XM26   nload_ctrl     nload_ctrl     vdd            vdd  sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1            $ 8/4 lvt: load diode, low vsg keeps the pair saturated
XM27   sink_up        nload_ctrl     vdd            vdd  sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1            $ 8/4 lvt: turns the vctrl side current down
XM28   nload_ref      nload_ref      vdd            vdd  sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1            $ 8/4 lvt: load diode
XM29   down           nload_ref      vdd            vdd  sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1            $ 8/4 lvt: turns the vref side current down

* ----------------------------------------------------------------------------
* Transconductor, pfet half
* ----------------------------------------------------------------------------
XM30   psource_ctrl   pbias          ptail_ctrl     vdd  sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1            $ 8/4 lvt: 0.5 uA tail
XM31   ptail_ctrl     sel            vdd            vdd  sky130_fd_pr__pfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1           $ 2/0.15: tail switch
XM32   psource_ref    pbias          ptail_ref      vdd  sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1            $ 8/4 lvt: 0.5 uA tail
XM33   ptail_ref      sel            vdd            vdd  sky130_fd_pr__pfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1           $ 2/0.15: tail switch
XM34   down           vctrl          psource_ctrl   vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1              $ 4/1 lvt: pair, wide for headroom below 3vdd/4
XM35   sink_up        vref           psource_ref    vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1              $ 4/1 lvt: pair
XR41   psource_ctrl   psource_ref    vss                 sky130_fd_pr__res_high_po   w=0.35 l=88                                               $ 89 kohm: Rdeg, shorter for the pfet pair's larger 2/gm

* ----------------------------------------------------------------------------
* Output mirrors
* ----------------------------------------------------------------------------
* The output pair is standard threshold, so that it leaks little when held off at
* 125 C; the lvt loads above keep the pairs' headroom. Hold opens the output
* pair's sources, not its gates, so a release shares no gate charge with the
* diodes.
XM40   sink_up        sink_up        vss            vss  sky130_fd_pr__nfet_01v8     w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1              $ 4/4: diode, I + i
XM41   up             sink_up        vss            vss  sky130_fd_pr__nfet_01v8     w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1              $ 4/4: pulls I + i from the up diode
XM42A  up             up             up_rail        vdd  sky130_fd_pr__pfet_01v8     w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1              $ 4/8: up diode, one of eight units of I + i
XM42B  up             up             up_rail        vdd  sky130_fd_pr__pfet_01v8     w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1              $ 4/8: up diode, one of eight units of I + i
XM42C  up             up             up_rail        vdd  sky130_fd_pr__pfet_01v8     w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1              $ 4/8: up diode, one of eight units of I + i
XM42D  up             up             up_rail        vdd  sky130_fd_pr__pfet_01v8     w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1              $ 4/8: up diode, one of eight units of I + i
XM42E  up             up             up_rail        vdd  sky130_fd_pr__pfet_01v8     w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1              $ 4/8: up diode, one of eight units of I + i
XM42F  up             up             up_rail        vdd  sky130_fd_pr__pfet_01v8     w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1              $ 4/8: up diode, one of eight units of I + i
XM42G  up             up             up_rail        vdd  sky130_fd_pr__pfet_01v8     w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1              $ 4/8: up diode, one of eight units of I + i
XM42H  up             up             up_rail        vdd  sky130_fd_pr__pfet_01v8     w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1              $ 4/8: up diode, one of eight units of I + i
XM43A  down           down           down_rail      vss  sky130_fd_pr__nfet_01v8     w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1              $ 2/8: down diode, one of eight units of I - i
XM43B  down           down           down_rail      vss  sky130_fd_pr__nfet_01v8     w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1              $ 2/8: down diode, one of eight units of I - i
XM43C  down           down           down_rail      vss  sky130_fd_pr__nfet_01v8     w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1              $ 2/8: down diode, one of eight units of I - i
XM43D  down           down           down_rail      vss  sky130_fd_pr__nfet_01v8     w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1              $ 2/8: down diode, one of eight units of I - i
XM43E  down           down           down_rail      vss  sky130_fd_pr__nfet_01v8     w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1              $ 2/8: down diode, one of eight units of I - i
XM43F  down           down           down_rail      vss  sky130_fd_pr__nfet_01v8     w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1              $ 2/8: down diode, one of eight units of I - i
XM43G  down           down           down_rail      vss  sky130_fd_pr__nfet_01v8     w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1              $ 2/8: down diode, one of eight units of I - i
XM43H  down           down           down_rail      vss  sky130_fd_pr__nfet_01v8     w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1              $ 2/8: down diode, one of eight units of I - i
XM44   vtrack         up             up_source      vdd  sky130_fd_pr__pfet_01v8     w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1              $ 4/8: one unit of XM42, an eighth of I + i, long for output resistance
XM45   vtrack         down           down_source    vss  sky130_fd_pr__nfet_01v8     w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1              $ 2/8: one unit of XM43, an eighth of I - i
XM46   up_source      on_b           vdd            vdd  sky130_fd_pr__pfet_01v8     w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1              $ 1/1: source switch, long because a short one leaks 1 nA at 125 C
XM47   down_source    on             vss            vss  sky130_fd_pr__nfet_01v8     w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1       $ 0.42/1: source switch, long for the same reason
XM48   up_rail        vss            vdd            vdd  sky130_fd_pr__pfet_01v8     w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1            $ 8/1: always on, the drop of XM46 at eight times the current
XM49   down_rail      vdd            vss            vss  sky130_fd_pr__nfet_01v8     w=3.36 l=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 nf=1         $ 3.36/1: always on, the drop of XM47 at eight times the current

* ----------------------------------------------------------------------------
* Reset to vmid
* ----------------------------------------------------------------------------
XM60   vtrack         track_rst      vmid           vss  sky130_fd_pr__nfet_01v8     w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1       $ 0.42/2: long to cut leakage in hold, 1 us reset
XM61   vtrack         rst_b          vmid           vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1       $ 0.42/2: long to cut leakage in hold

* ----------------------------------------------------------------------------
* Integrating capacitor Ct, 20 pF
* ----------------------------------------------------------------------------
XC1    vtrack         vss                                sky130_fd_pr__cap_mim_m3_1  w=50 l=50                                                 $ 5 pF: quarter of Ct
XC2    vtrack         vss                                sky130_fd_pr__cap_mim_m3_1  w=50 l=50                                                 $ 5 pF: quarter of Ct
XC3    vtrack         vss                                sky130_fd_pr__cap_mim_m3_1  w=50 l=50                                                 $ 5 pF: quarter of Ct
XC4    vtrack         vss                                sky130_fd_pr__cap_mim_m3_1  w=50 l=50                                                 $ 5 pF: quarter of Ct

* ----------------------------------------------------------------------------
* Control logic
* ----------------------------------------------------------------------------
XM70   rst_b          track_rst      vss            vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1    $ 0.42/0.15: static inverter
XM71   rst_b          track_rst      vdd            vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1    $ 0.84/0.15: static inverter
XM72   en_b           track_en       vss            vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1    $ 0.42/0.15: static inverter
XM73   en_b           track_en       vdd            vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1    $ 0.84/0.15: static inverter
XM74   nor_mid        track_rst      vdd            vdd  sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1    $ 1.68/0.15: nor, on = track_en and not track_rst
XM75   on             en_b           nor_mid        vdd  sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1    $ 1.68/0.15: nor
XM76   on             track_rst      vss            vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1    $ 0.42/0.15: nor
XM77   on             en_b           vss            vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1    $ 0.42/0.15: nor
XM78   on_b           on             vss            vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1    $ 0.42/0.15: static inverter
XM79   on_b           on             vdd            vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1    $ 0.84/0.15: static inverter

* ----------------------------------------------------------------------------
* High end, vtrack against th_hi
* ----------------------------------------------------------------------------
XM80   hi_tail        ib             vss            vss  sky130_fd_pr__nfet_01v8     w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1              $ 2/4: 0.5 uA tail
XM81   hi_diode       vtrack         hi_tail        vss  sky130_fd_pr__nfet_01v8     w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1              $ 1/1: pair, standard threshold keeps hi_tail low
XM82   hi_out         th_hi          hi_tail        vss  sky130_fd_pr__nfet_01v8     w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1              $ 1/1: pair
XM83   hi_diode       hi_diode       vdd            vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1              $ 2/1 lvt: mirror diode
XM84   hi_out         hi_diode       vdd            vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1              $ 2/1 lvt: mirror, high while vtrack is above th_hi
XM85   hi_stage       hi_out         vdd            vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1              $ 2/2 lvt: second stage, long so that it leaks little at 125 C
XM86   hi_stage       ib             vss            vss  sky130_fd_pr__nfet_01v8     w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1              $ 2/4: 0.5 uA load
XM87   track_hi       hi_stage       vss            vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1    $ 0.42/0.15: static inverter
XM88   track_hi       hi_stage       vdd            vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1    $ 0.84/0.15: static inverter

* ----------------------------------------------------------------------------
* Low end, vtrack against th_lo
* ----------------------------------------------------------------------------
XM90   lo_tail        pbias          vdd            vdd  sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1            $ 8/4 lvt: 0.5 uA tail
XM91   lo_diode       th_lo          lo_tail        vdd  sky130_fd_pr__pfet_01v8     w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1              $ 2/1: pair, standard threshold keeps lo_tail high
XM92   lo_out         vtrack         lo_tail        vdd  sky130_fd_pr__pfet_01v8     w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1              $ 2/1: pair
XM93   lo_diode       lo_diode       vss            vss  sky130_fd_pr__nfet_01v8     w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1              $ 2/1: mirror diode
XM94   lo_out         lo_diode       vss            vss  sky130_fd_pr__nfet_01v8     w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1              $ 2/1: mirror, high while vtrack is below th_lo
XM95   lo_stage       lo_out         vss            vss  sky130_fd_pr__nfet_01v8     w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1              $ 2/1: second stage
XM96   lo_stage       pbias          vdd            vdd  sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1            $ 8/4 lvt: 0.5 uA load
XM97   track_lo       lo_stage       vss            vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1    $ 0.42/0.15: static inverter
XM98   track_lo       lo_stage       vdd            vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1    $ 0.84/0.15: static inverter

.ends tracker
