* ============================================================================
* preset.spice : ratiometric ladder, 4-bit preset DAC and buffer
* ============================================================================

.subckt preset preset3 preset2 preset1 preset0 preset_en vctrl tap_lo tap_hi vref vmid ib vdd vss

* ----------------------------------------------------------------------------
* Ladder, 60 segments of 1.5 kohm
* ----------------------------------------------------------------------------
* Node tapN sits at N/60 of vdd. tap_lo is tap15 (vdd/4), vmid is tap30 (vdd/2)
* and tap_hi is tap45 (3vdd/4). Code k selects tap 15+2k onto vref.
XR1    tap1           vss            vss                 sky130_fd_pr__res_high_po   w=1 l=3.444                                               $ 1.5 kohm: 20 uA ladder current
XR2    tap2           tap1           vss                 sky130_fd_pr__res_high_po   w=1 l=3.444                                               $ 1.5 kohm segment
XR3    tap3           tap2           vss                 sky130_fd_pr__res_high_po   w=1 l=3.444                                               $ 1.5 kohm segment
XR4    tap4           tap3           vss                 sky130_fd_pr__res_high_po   w=1 l=3.444                                               $ 1.5 kohm segment
XR5    tap5           tap4           vss                 sky130_fd_pr__res_high_po   w=1 l=3.444                                               $ 1.5 kohm segment
XR6    tap6           tap5           vss                 sky130_fd_pr__res_high_po   w=1 l=3.444                                               $ 1.5 kohm segment
XR7    tap7           tap6           vss                 sky130_fd_pr__res_high_po   w=1 l=3.444                                               $ 1.5 kohm segment
XR8    tap8           tap7           vss                 sky130_fd_pr__res_high_po   w=1 l=3.444                                               $ 1.5 kohm segment
XR9    tap9           tap8           vss                 sky130_fd_pr__res_high_po   w=1 l=3.444                                               $ 1.5 kohm segment
XR10   tap10          tap9           vss                 sky130_fd_pr__res_high_po   w=1 l=3.444                                               $ 1.5 kohm segment
XR11   tap11          tap10          vss                 sky130_fd_pr__res_high_po   w=1 l=3.444                                               $ 1.5 kohm segment
XR12   tap12          tap11          vss                 sky130_fd_pr__res_high_po   w=1 l=3.444                                               $ 1.5 kohm segment
XR13   tap13          tap12          vss                 sky130_fd_pr__res_high_po   w=1 l=3.444                                               $ 1.5 kohm segment
XR14   tap14          tap13          vss                 sky130_fd_pr__res_high_po   w=1 l=3.444                                               $ 1.5 kohm segment
XR15   tap_lo         tap14          vss                 sky130_fd_pr__res_high_po   w=1 l=3.444                                               $ 1.5 kohm segment
XR16   tap16          tap_lo         vss                 sky130_fd_pr__res_high_po   w=1 l=3.444                                               $ 1.5 kohm segment
XR17   tap17          tap16          vss                 sky130_fd_pr__res_high_po   w=1 l=3.444                                               $ 1.5 kohm segment
XR18   tap18          tap17          vss                 sky130_fd_pr__res_high_po   w=1 l=3.444                                               $ 1.5 kohm segment
XR19   tap19          tap18          vss                 sky130_fd_pr__res_high_po   w=1 l=3.444                                               $ 1.5 kohm segment
XR20   tap20          tap19          vss                 sky130_fd_pr__res_high_po   w=1 l=3.444                                               $ 1.5 kohm segment
XR21   tap21          tap20          vss                 sky130_fd_pr__res_high_po   w=1 l=3.444                                               $ 1.5 kohm segment
XR22   tap22          tap21          vss                 sky130_fd_pr__res_high_po   w=1 l=3.444                                               $ 1.5 kohm segment
XR23   tap23          tap22          vss                 sky130_fd_pr__res_high_po   w=1 l=3.444                                               $ 1.5 kohm segment
XR24   tap24          tap23          vss                 sky130_fd_pr__res_high_po   w=1 l=3.444                                               $ 1.5 kohm segment
XR25   tap25          tap24          vss                 sky130_fd_pr__res_high_po   w=1 l=3.444                                               $ 1.5 kohm segment
XR26   tap26          tap25          vss                 sky130_fd_pr__res_high_po   w=1 l=3.444                                               $ 1.5 kohm segment
XR27   tap27          tap26          vss                 sky130_fd_pr__res_high_po   w=1 l=3.444                                               $ 1.5 kohm segment
XR28   tap28          tap27          vss                 sky130_fd_pr__res_high_po   w=1 l=3.444                                               $ 1.5 kohm segment
XR29   tap29          tap28          vss                 sky130_fd_pr__res_high_po   w=1 l=3.444                                               $ 1.5 kohm segment
XR30   vmid           tap29          vss                 sky130_fd_pr__res_high_po   w=1 l=3.444                                               $ 1.5 kohm segment
XR31   tap31          vmid           vss                 sky130_fd_pr__res_high_po   w=1 l=3.444                                               $ 1.5 kohm segment
XR32   tap32          tap31          vss                 sky130_fd_pr__res_high_po   w=1 l=3.444                                               $ 1.5 kohm segment
XR33   tap33          tap32          vss                 sky130_fd_pr__res_high_po   w=1 l=3.444                                               $ 1.5 kohm segment
XR34   tap34          tap33          vss                 sky130_fd_pr__res_high_po   w=1 l=3.444                                               $ 1.5 kohm segment
XR35   tap35          tap34          vss                 sky130_fd_pr__res_high_po   w=1 l=3.444                                               $ 1.5 kohm segment
XR36   tap36          tap35          vss                 sky130_fd_pr__res_high_po   w=1 l=3.444                                               $ 1.5 kohm segment
XR37   tap37          tap36          vss                 sky130_fd_pr__res_high_po   w=1 l=3.444                                               $ 1.5 kohm segment
XR38   tap38          tap37          vss                 sky130_fd_pr__res_high_po   w=1 l=3.444                                               $ 1.5 kohm segment
XR39   tap39          tap38          vss                 sky130_fd_pr__res_high_po   w=1 l=3.444                                               $ 1.5 kohm segment
XR40   tap40          tap39          vss                 sky130_fd_pr__res_high_po   w=1 l=3.444                                               $ 1.5 kohm segment
XR41   tap41          tap40          vss                 sky130_fd_pr__res_high_po   w=1 l=3.444                                               $ 1.5 kohm segment
XR42   tap42          tap41          vss                 sky130_fd_pr__res_high_po   w=1 l=3.444                                               $ 1.5 kohm segment
XR43   tap43          tap42          vss                 sky130_fd_pr__res_high_po   w=1 l=3.444                                               $ 1.5 kohm segment
XR44   tap44          tap43          vss                 sky130_fd_pr__res_high_po   w=1 l=3.444                                               $ 1.5 kohm segment
XR45   tap_hi         tap44          vss                 sky130_fd_pr__res_high_po   w=1 l=3.444                                               $ 1.5 kohm segment
XR46   tap46          tap_hi         vss                 sky130_fd_pr__res_high_po   w=1 l=3.444                                               $ 1.5 kohm segment
XR47   tap47          tap46          vss                 sky130_fd_pr__res_high_po   w=1 l=3.444                                               $ 1.5 kohm segment
XR48   tap48          tap47          vss                 sky130_fd_pr__res_high_po   w=1 l=3.444                                               $ 1.5 kohm segment
XR49   tap49          tap48          vss                 sky130_fd_pr__res_high_po   w=1 l=3.444                                               $ 1.5 kohm segment
XR50   tap50          tap49          vss                 sky130_fd_pr__res_high_po   w=1 l=3.444                                               $ 1.5 kohm segment
XR51   tap51          tap50          vss                 sky130_fd_pr__res_high_po   w=1 l=3.444                                               $ 1.5 kohm segment
XR52   tap52          tap51          vss                 sky130_fd_pr__res_high_po   w=1 l=3.444                                               $ 1.5 kohm segment
XR53   tap53          tap52          vss                 sky130_fd_pr__res_high_po   w=1 l=3.444                                               $ 1.5 kohm segment
XR54   tap54          tap53          vss                 sky130_fd_pr__res_high_po   w=1 l=3.444                                               $ 1.5 kohm segment
XR55   tap55          tap54          vss                 sky130_fd_pr__res_high_po   w=1 l=3.444                                               $ 1.5 kohm segment
XR56   tap56          tap55          vss                 sky130_fd_pr__res_high_po   w=1 l=3.444                                               $ 1.5 kohm segment
XR57   tap57          tap56          vss                 sky130_fd_pr__res_high_po   w=1 l=3.444                                               $ 1.5 kohm segment
XR58   tap58          tap57          vss                 sky130_fd_pr__res_high_po   w=1 l=3.444                                               $ 1.5 kohm segment
XR59   tap59          tap58          vss                 sky130_fd_pr__res_high_po   w=1 l=3.444                                               $ 1.5 kohm segment
XR60   vdd            tap59          vss                 sky130_fd_pr__res_high_po   w=1 l=3.444                                               $ 1.5 kohm segment

* ----------------------------------------------------------------------------
* Control inverters
* ----------------------------------------------------------------------------
XM1    en_bar         preset_en      vss            vss  sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1       $ 0.5/0.15: static enable inverter
XM2    en_bar         preset_en      vdd            vdd  sky130_fd_pr__pfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1           $ 1/0.15: static enable inverter
XM3    preset0_bar    preset0        vss            vss  sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1       $ 0.5/0.15: static code inverter
XM4    preset0_bar    preset0        vdd            vdd  sky130_fd_pr__pfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1           $ 1/0.15: static code inverter
XM5    preset1_bar    preset1        vss            vss  sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1       $ 0.5/0.15: static code inverter
XM6    preset1_bar    preset1        vdd            vdd  sky130_fd_pr__pfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1           $ 1/0.15: static code inverter
XM7    preset2_bar    preset2        vss            vss  sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1       $ 0.5/0.15: static code inverter
XM8    preset2_bar    preset2        vdd            vdd  sky130_fd_pr__pfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1           $ 1/0.15: static code inverter
XM9    preset3_bar    preset3        vss            vss  sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1       $ 0.5/0.15: static code inverter
XM10   preset3_bar    preset3        vdd            vdd  sky130_fd_pr__pfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1           $ 1/0.15: static code inverter

* ----------------------------------------------------------------------------
* Tap selector, binary tree of pass gates
* ----------------------------------------------------------------------------
XM20   mux0_0         preset0_bar    tap_lo         vss  sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1       $ 0.5/0.15: pass gate, drives a gate only
XM21   mux0_0         preset0        tap_lo         vdd  sky130_fd_pr__pfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1           $ 1/0.15: pass gate, full range
XM22   mux0_0         preset0        tap17          vss  sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1       $ 0.5/0.15: pass gate
XM23   mux0_0         preset0_bar    tap17          vdd  sky130_fd_pr__pfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1           $ 1/0.15: pass gate
XM24   mux0_1         preset0_bar    tap19          vss  sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1       $ 0.5/0.15: pass gate
XM25   mux0_1         preset0        tap19          vdd  sky130_fd_pr__pfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1           $ 1/0.15: pass gate
XM26   mux0_1         preset0        tap21          vss  sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1       $ 0.5/0.15: pass gate
XM27   mux0_1         preset0_bar    tap21          vdd  sky130_fd_pr__pfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1           $ 1/0.15: pass gate
XM28   mux0_2         preset0_bar    tap23          vss  sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1       $ 0.5/0.15: pass gate
XM29   mux0_2         preset0        tap23          vdd  sky130_fd_pr__pfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1           $ 1/0.15: pass gate
XM30   mux0_2         preset0        tap25          vss  sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1       $ 0.5/0.15: pass gate
XM31   mux0_2         preset0_bar    tap25          vdd  sky130_fd_pr__pfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1           $ 1/0.15: pass gate
XM32   mux0_3         preset0_bar    tap27          vss  sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1       $ 0.5/0.15: pass gate
XM33   mux0_3         preset0        tap27          vdd  sky130_fd_pr__pfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1           $ 1/0.15: pass gate
XM34   mux0_3         preset0        tap29          vss  sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1       $ 0.5/0.15: pass gate
XM35   mux0_3         preset0_bar    tap29          vdd  sky130_fd_pr__pfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1           $ 1/0.15: pass gate
XM36   mux0_4         preset0_bar    tap31          vss  sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1       $ 0.5/0.15: pass gate
XM37   mux0_4         preset0        tap31          vdd  sky130_fd_pr__pfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1           $ 1/0.15: pass gate
XM38   mux0_4         preset0        tap33          vss  sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1       $ 0.5/0.15: pass gate
XM39   mux0_4         preset0_bar    tap33          vdd  sky130_fd_pr__pfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1           $ 1/0.15: pass gate
XM40   mux0_5         preset0_bar    tap35          vss  sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1       $ 0.5/0.15: pass gate
XM41   mux0_5         preset0        tap35          vdd  sky130_fd_pr__pfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1           $ 1/0.15: pass gate
XM42   mux0_5         preset0        tap37          vss  sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1       $ 0.5/0.15: pass gate
XM43   mux0_5         preset0_bar    tap37          vdd  sky130_fd_pr__pfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1           $ 1/0.15: pass gate
XM44   mux0_6         preset0_bar    tap39          vss  sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1       $ 0.5/0.15: pass gate
XM45   mux0_6         preset0        tap39          vdd  sky130_fd_pr__pfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1           $ 1/0.15: pass gate
XM46   mux0_6         preset0        tap41          vss  sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1       $ 0.5/0.15: pass gate
XM47   mux0_6         preset0_bar    tap41          vdd  sky130_fd_pr__pfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1           $ 1/0.15: pass gate
XM48   mux0_7         preset0_bar    tap43          vss  sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1       $ 0.5/0.15: pass gate
XM49   mux0_7         preset0        tap43          vdd  sky130_fd_pr__pfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1           $ 1/0.15: pass gate
XM50   mux0_7         preset0        tap_hi         vss  sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1       $ 0.5/0.15: pass gate
XM51   mux0_7         preset0_bar    tap_hi         vdd  sky130_fd_pr__pfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1           $ 1/0.15: pass gate
XM52   mux1_0         preset1_bar    mux0_0         vss  sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1       $ 0.5/0.15: pass gate
XM53   mux1_0         preset1        mux0_0         vdd  sky130_fd_pr__pfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1           $ 1/0.15: pass gate
XM54   mux1_0         preset1        mux0_1         vss  sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1       $ 0.5/0.15: pass gate
XM55   mux1_0         preset1_bar    mux0_1         vdd  sky130_fd_pr__pfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1           $ 1/0.15: pass gate
XM56   mux1_1         preset1_bar    mux0_2         vss  sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1       $ 0.5/0.15: pass gate
XM57   mux1_1         preset1        mux0_2         vdd  sky130_fd_pr__pfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1           $ 1/0.15: pass gate
XM58   mux1_1         preset1        mux0_3         vss  sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1       $ 0.5/0.15: pass gate
XM59   mux1_1         preset1_bar    mux0_3         vdd  sky130_fd_pr__pfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1           $ 1/0.15: pass gate
XM60   mux1_2         preset1_bar    mux0_4         vss  sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1       $ 0.5/0.15: pass gate
XM61   mux1_2         preset1        mux0_4         vdd  sky130_fd_pr__pfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1           $ 1/0.15: pass gate
XM62   mux1_2         preset1        mux0_5         vss  sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1       $ 0.5/0.15: pass gate
XM63   mux1_2         preset1_bar    mux0_5         vdd  sky130_fd_pr__pfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1           $ 1/0.15: pass gate
XM64   mux1_3         preset1_bar    mux0_6         vss  sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1       $ 0.5/0.15: pass gate
XM65   mux1_3         preset1        mux0_6         vdd  sky130_fd_pr__pfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1           $ 1/0.15: pass gate
XM66   mux1_3         preset1        mux0_7         vss  sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1       $ 0.5/0.15: pass gate
XM67   mux1_3         preset1_bar    mux0_7         vdd  sky130_fd_pr__pfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1           $ 1/0.15: pass gate
XM68   mux2_0         preset2_bar    mux1_0         vss  sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1       $ 0.5/0.15: pass gate
XM69   mux2_0         preset2        mux1_0         vdd  sky130_fd_pr__pfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1           $ 1/0.15: pass gate
XM70   mux2_0         preset2        mux1_1         vss  sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1       $ 0.5/0.15: pass gate
XM71   mux2_0         preset2_bar    mux1_1         vdd  sky130_fd_pr__pfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1           $ 1/0.15: pass gate
XM72   mux2_1         preset2_bar    mux1_2         vss  sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1       $ 0.5/0.15: pass gate
XM73   mux2_1         preset2        mux1_2         vdd  sky130_fd_pr__pfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1           $ 1/0.15: pass gate
XM74   mux2_1         preset2        mux1_3         vss  sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1       $ 0.5/0.15: pass gate
XM75   mux2_1         preset2_bar    mux1_3         vdd  sky130_fd_pr__pfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1           $ 1/0.15: pass gate
XM76   vref           preset3_bar    mux2_0         vss  sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1       $ 0.5/0.15: pass gate
XM77   vref           preset3        mux2_0         vdd  sky130_fd_pr__pfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1           $ 1/0.15: pass gate
XM78   vref           preset3        mux2_1         vss  sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1       $ 0.5/0.15: pass gate
XM79   vref           preset3_bar    mux2_1         vdd  sky130_fd_pr__pfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1           $ 1/0.15: pass gate

* ----------------------------------------------------------------------------
* Buffer bias, off while preset_en is low
* ----------------------------------------------------------------------------
* Analog pfets are the lvt flavour, because the standard pfet_01v8 threshold
* rises past 1 V at long channels.
XM100  ib             ib             vss            vss  sky130_fd_pr__nfet_01v8     w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1              $ 4/1: diode for the 20 uA bias input
XM101  pbias_en       ib             vss            vss  sky130_fd_pr__nfet_01v8     w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1              $ 4/1: 20 uA into the pfet bias diode
XM102  pbias          preset_en      pbias_en       vss  sky130_fd_pr__nfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1           $ 2/0.15: cuts the pfet bias branch
XM103  pbias          pbias          vdd            vdd  sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1            $ 8/1 lvt: pfet bias diode at 20 uA

* ----------------------------------------------------------------------------
* Buffer, nfet input half
* ----------------------------------------------------------------------------
XM110  ntail_en       ib             vss            vss  sky130_fd_pr__nfet_01v8     w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1              $ 4/1: 20 uA nfet tail
XM111  ntail          preset_en      ntail_en       vss  sky130_fd_pr__nfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1           $ 2/0.15: tail enable
XM112  nhalf_source   vref           ntail          vss  sky130_fd_pr__nfet_01v8     w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1          $ 8/0.5: nfet pair, upper half of the range
XM113  nhalf_turn     vctrl          ntail          vss  sky130_fd_pr__nfet_01v8     w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1          $ 8/0.5: nfet pair, upper half of the range
XM114  nhalf_source   nhalf_source   vdd            vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1              $ 4/1 lvt: diode, one quarter of XM116
XM115  nhalf_turn     nhalf_turn     vdd            vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1              $ 4/1 lvt: diode, one quarter of XM117
XM116  vctrl          nhalf_source   vdd            vdd  sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1           $ 16/1 lvt: sources four times the pair current
XM117  nhalf_sink     nhalf_turn     vdd            vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1              $ 4/1 lvt: turns the pair current down
XM118  nhalf_sink     nhalf_sink     vss            vss  sky130_fd_pr__nfet_01v8     w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1              $ 2/1: diode, one quarter of XM119
XM119  vctrl          nhalf_sink     vss            vss  sky130_fd_pr__nfet_01v8     w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1            $ 8/1: sinks four times the pair current

* ----------------------------------------------------------------------------
* Buffer, pfet input half
* ----------------------------------------------------------------------------
XM120  ptail_en       pbias          vdd            vdd  sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1            $ 8/1 lvt: 20 uA pfet tail
XM121  ptail          en_bar         ptail_en       vdd  sky130_fd_pr__pfet_01v8     w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1           $ 4/0.15: tail enable
XM122  phalf_sink     vref           ptail          vdd  sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1         $ 16/0.5 lvt: pfet pair, lower half of the range
XM123  phalf_turn     vctrl          ptail          vdd  sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1         $ 16/0.5 lvt: pfet pair, lower half of the range
XM124  phalf_sink     phalf_sink     vss            vss  sky130_fd_pr__nfet_01v8     w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1              $ 2/1: diode, one quarter of XM126
XM125  phalf_turn     phalf_turn     vss            vss  sky130_fd_pr__nfet_01v8     w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1              $ 2/1: diode, one quarter of XM127
XM126  vctrl          phalf_sink     vss            vss  sky130_fd_pr__nfet_01v8     w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1            $ 8/1: sinks four times the pair current
XM127  phalf_source   phalf_turn     vss            vss  sky130_fd_pr__nfet_01v8     w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1              $ 2/1: turns the pair current up
XM128  phalf_source   phalf_source   vdd            vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1              $ 4/1 lvt: diode, one quarter of XM129
XM129  vctrl          phalf_source   vdd            vdd  sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1           $ 16/1 lvt: sources four times the pair current

* ----------------------------------------------------------------------------
* Output off while preset_en is low
* ----------------------------------------------------------------------------
XM130  nhalf_source   preset_en      vdd            vdd  sky130_fd_pr__pfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1           $ 1/0.15: parks XM116 off
XM131  phalf_source   preset_en      vdd            vdd  sky130_fd_pr__pfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1           $ 1/0.15: parks XM129 off
XM132  nhalf_turn     preset_en      vdd            vdd  sky130_fd_pr__pfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1           $ 1/0.15: parks XM117 off
XM133  nhalf_sink     en_bar         vss            vss  sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1       $ 0.5/0.15: parks XM119 off
XM134  phalf_sink     en_bar         vss            vss  sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1       $ 0.5/0.15: parks XM126 off
XM135  phalf_turn     en_bar         vss            vss  sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1       $ 0.5/0.15: parks XM127 off

.ends preset
