* ============================================================================
* pfd.spice : phase-frequency detector, TSPC flops, delayed reset
* ============================================================================

.subckt pfd ref fb en up upb dn dnb vdd vss

* ----------------------------------------------------------------------------
* Input buffers
* ----------------------------------------------------------------------------
XM1    ref_bar        ref            vss            vss  sky130_fd_pr__nfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1           $ 1/0.15: light load on the 50 ohm source
XM2    ref_bar        ref            vdd            vdd  sky130_fd_pr__pfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1           $ 2/0.15: balanced edges with XM1
XM3    ref_clock      ref_bar        vss            vss  sky130_fd_pr__nfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1           $ 2/0.15: drives one flop clock and NAND
XM4    ref_clock      ref_bar        vdd            vdd  sky130_fd_pr__pfet_01v8     w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1           $ 4/0.15: balanced edges with XM3
XM5    fb_bar         fb             vss            vss  sky130_fd_pr__nfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1           $ 1/0.15: copy of XM1 so both paths match
XM6    fb_bar         fb             vdd            vdd  sky130_fd_pr__pfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1           $ 2/0.15: copy of XM2
XM7    fb_clock       fb_bar         vss            vss  sky130_fd_pr__nfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1           $ 2/0.15: copy of XM3
XM8    fb_clock       fb_bar         vdd            vdd  sky130_fd_pr__pfet_01v8     w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1           $ 4/0.15: copy of XM4

* ----------------------------------------------------------------------------
* UP flip-flop (D tied high)
* ----------------------------------------------------------------------------
XM10   up_stack_en    en_bar         vdd            vdd  sky130_fd_pr__pfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1           $ 2/0.15: precharge stack, three in series
XM11   up_stack       reset          up_stack_en    vdd  sky130_fd_pr__pfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1           $ 2/0.15: precharge stack, three in series
XM12   up_charge      ref_clock      up_stack       vdd  sky130_fd_pr__pfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1           $ 2/0.15: precharge X while the clock is low
XM13   up_charge      reset          vss            vss  sky130_fd_pr__nfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1           $ 2/0.15: clears X fast, half the reset path
XM14   up_charge      en_bar         vss            vss  sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1       $ 0.5/0.15: holds X low while disabled
XM15   up_sample      ref_clock      vdd            vdd  sky130_fd_pr__pfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1           $ 2/0.15: precharges the sample node, clock low
XM16   up_sample      up_charge      vdd            vdd  sky130_fd_pr__pfet_01v8     w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1           $ 4/0.15: raises the sample node on reset
XM17   up_sample      ref_clock      up_series      vss  sky130_fd_pr__nfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1           $ 2/0.15: series pair, fast clock-to-sample fall
XM18   up_series      up_charge      vss            vss  sky130_fd_pr__nfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1           $ 2/0.15: series pair with the clock device

* ----------------------------------------------------------------------------
* UP hold stage
* ----------------------------------------------------------------------------
* The sample node rises again as soon as the clock falls, and fb is only
* about 0.65 ns wide. The hold node keeps the flop set until the reset. It
* floats while the clock is low, which is at most one reference period.
XM30   up_hold_stack  reset          vdd            vdd  sky130_fd_pr__pfet_01v8     w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1           $ 4/0.15: no pull-up while reset is high
XM31   up_hold        up_sample      up_hold_stack  vdd  sky130_fd_pr__pfet_01v8     w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1           $ 4/0.15: sets the hold node on the edge
XM32   up_hold        ref_clock      up_hold_series vss  sky130_fd_pr__nfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1           $ 1/0.15: keeps the hold node low, clock high
XM33   up_hold_series up_sample      vss            vss  sky130_fd_pr__nfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1           $ 1/0.15: series pair with the clock device
XM34   up_hold        reset          vss            vss  sky130_fd_pr__nfet_01v8     w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1           $ 4/0.15: clears the hold node, ends the pulse
XM35   up_hold        en_bar         vss            vss  sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1       $ 0.5/0.15: holds the hold node low while disabled
XM36   up_flop        up_hold        vss            vss  sky130_fd_pr__nfet_01v8     w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1           $ 4/0.15: active-low output, drivers and NOR
XM37   up_flop        up_hold        vdd            vdd  sky130_fd_pr__pfet_01v8     w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1         $ 8/0.15: balanced edges with the nfet

* ----------------------------------------------------------------------------
* UP pre-drivers
* ----------------------------------------------------------------------------
* The switch drivers sit in the pump beside the switches, so the outputs here
* are the two pre-driver phases. up is high and upb low while UP is on. The
* pump's UP switches turn on near the bottom of their gate swing, so both
* phases rise fast and fall slowly, and the pair makes before it breaks.
XM19   up             up_flop        vss            vss  sky130_fd_pr__nfet_01v8     w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 nf=1       $ 2.5/0.15: slow fall, the on branch breaks last and the UP window ends late enough at VDD/4
XM20   up             up_flop        vdd            vdd  sky130_fd_pr__pfet_01v8     w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1         $ 8/0.15: fast rise, the on branch makes first
XM21   upb            vdd            up_flop        vss  sky130_fd_pr__nfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1           $ 1/0.15: slow fall, the off branch breaks last
XM22   upb            vss            up_flop        vdd  sky130_fd_pr__pfet_01v8     w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1        $ 16/0.15: fast rise, the off branch makes first

* ----------------------------------------------------------------------------
* DN flip-flop (D tied high)
* ----------------------------------------------------------------------------
XM50   dn_stack_en    en_bar         vdd            vdd  sky130_fd_pr__pfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1           $ 2/0.15: as in the UP flop
XM51   dn_stack       reset          dn_stack_en    vdd  sky130_fd_pr__pfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1           $ 2/0.15: as in the UP flop
XM52   dn_charge      fb_clock       dn_stack       vdd  sky130_fd_pr__pfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1           $ 2/0.15: as in the UP flop
XM53   dn_charge      reset          vss            vss  sky130_fd_pr__nfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1           $ 2/0.15: as in the UP flop
XM54   dn_charge      en_bar         vss            vss  sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1       $ 0.5/0.15: as in the UP flop
XM55   dn_sample      fb_clock       vdd            vdd  sky130_fd_pr__pfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1           $ 2/0.15: as in the UP flop
XM56   dn_sample      dn_charge      vdd            vdd  sky130_fd_pr__pfet_01v8     w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1           $ 4/0.15: as in the UP flop
XM57   dn_sample      fb_clock       dn_series      vss  sky130_fd_pr__nfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1           $ 2/0.15: as in the UP flop
XM58   dn_series      dn_charge      vss            vss  sky130_fd_pr__nfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1           $ 2/0.15: as in the UP flop

* ----------------------------------------------------------------------------
* DN hold stage
* ----------------------------------------------------------------------------
XM70   dn_hold_stack  reset          vdd            vdd  sky130_fd_pr__pfet_01v8     w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1           $ as in the UP flop
XM71   dn_hold        dn_sample      dn_hold_stack  vdd  sky130_fd_pr__pfet_01v8     w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1           $ as in the UP flop
XM72   dn_hold        fb_clock       dn_hold_series vss  sky130_fd_pr__nfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1           $ as in the UP flop
XM73   dn_hold_series dn_sample      vss            vss  sky130_fd_pr__nfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1           $ as in the UP flop
XM74   dn_hold        reset          vss            vss  sky130_fd_pr__nfet_01v8     w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1           $ as in the UP flop
XM75   dn_hold        en_bar         vss            vss  sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1       $ as in the UP flop
XM76   dn_flop        dn_hold        vss            vss  sky130_fd_pr__nfet_01v8     w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1           $ as in the UP flop
XM77   dn_flop        dn_hold        vdd            vdd  sky130_fd_pr__pfet_01v8     w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1         $ as in the UP flop

* ----------------------------------------------------------------------------
* DN pre-drivers
* ----------------------------------------------------------------------------
XM59   dn             dn_flop        vss            vss  sky130_fd_pr__nfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1           $ 2/0.15: as in UP, pre-driver, inverting path
XM60   dn             dn_flop        vdd            vdd  sky130_fd_pr__pfet_01v8     w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1           $ 4/0.15: as in UP, pre-driver, inverting path
XM61   dnb            vdd            dn_flop        vss  sky130_fd_pr__nfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1           $ 2/0.15: pass gate, delay of the pre-driver
XM62   dnb            vss            dn_flop        vdd  sky130_fd_pr__pfet_01v8     w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1           $ 4/0.15: pass gate, delay of the pre-driver

* ----------------------------------------------------------------------------
* Reset and enable
* ----------------------------------------------------------------------------
XM90   both_high      up_flop        vss            vss  sky130_fd_pr__nfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1           $ 2/0.15: NOR of the active-low flop nodes
XM91   both_high      dn_flop        vss            vss  sky130_fd_pr__nfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1           $ 2/0.15: NOR of the active-low flop nodes
XM92   nor_stack      up_flop        vdd            vdd  sky130_fd_pr__pfet_01v8     w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1         $ 6/0.15: series pull-up of the reset NOR
XM93   both_high      dn_flop        nor_stack      vdd  sky130_fd_pr__pfet_01v8     w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1         $ 6/0.15: series pull-up of the reset NOR
XM96   both_delay     both_high      vss            vss  sky130_fd_pr__nfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1           $ 2/0.15: reset delay, sets the on-time
XM97   both_delay     both_high      vdd            vdd  sky130_fd_pr__pfet_01v8     w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1           $ 4/0.15: reset delay, sets the on-time
XM98   reset          both_delay     vss            vss  sky130_fd_pr__nfet_01v8     w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1           $ 4/0.15: reset delay, drives eight flop gates
XM99   reset          both_delay     vdd            vdd  sky130_fd_pr__pfet_01v8     w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1         $ 8/0.15: reset delay, drives eight flop gates
XM94   en_bar         en             vss            vss  sky130_fd_pr__nfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1           $ 1/0.15: static enable inverter
XM95   en_bar         en             vdd            vdd  sky130_fd_pr__pfet_01v8     w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1           $ 2/0.15: static enable inverter

.ends pfd
