.subckt rf_sense RBL VREF VBN VCN SAE_F SAE_L SAL Q VDD VSS

* input pair and mirror load
xm1 mirror RBL tail VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=6 ad=0.87 as=1.16 pd=7.74 ps=10.32 $ 1 um fingers raise vt1 for headroom at the rail, area for offset
xm2 output VREF tail VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=6 ad=0.87 as=1.16 pd=7.74 ps=10.32 $ matches xm1
xm3 mirror mirror VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ wide and short keeps vgs3 below vt1 at ss_cold
xm4 output mirror VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ matches xm3

* fast tail
xmf0 fast_mirror VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit of the bias diode, 16 of them set 16 iref
xmf1 fast_mirror VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit of the bias diode, 16 of them set 16 iref
xmf2 fast_mirror VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit of the bias diode, 16 of them set 16 iref
xmf3 fast_mirror VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit of the bias diode, 16 of them set 16 iref
xmf4 fast_mirror VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit of the bias diode, 16 of them set 16 iref
xmf5 fast_mirror VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit of the bias diode, 16 of them set 16 iref
xmf6 fast_mirror VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit of the bias diode, 16 of them set 16 iref
xmf7 fast_mirror VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit of the bias diode, 16 of them set 16 iref
xmf8 fast_mirror VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit of the bias diode, 16 of them set 16 iref
xmf9 fast_mirror VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit of the bias diode, 16 of them set 16 iref
xmf10 fast_mirror VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit of the bias diode, 16 of them set 16 iref
xmf11 fast_mirror VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit of the bias diode, 16 of them set 16 iref
xmf12 fast_mirror VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit of the bias diode, 16 of them set 16 iref
xmf13 fast_mirror VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit of the bias diode, 16 of them set 16 iref
xmf14 fast_mirror VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit of the bias diode, 16 of them set 16 iref
xmf15 fast_mirror VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit of the bias diode, 16 of them set 16 iref
xmfc fast_cascode VCN fast_mirror VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=16 ad=1.16 as=1.305 pd=12.64 ps=14.22 $ one finger a unit, short for low vds
xmfs tail SAE_F fast_cascode VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ under 30 mv drop at 16 iref

* low-power tail
xml0 low_mirror VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit of the bias diode, 2 of them set 2 iref
xml1 low_mirror VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit of the bias diode, 2 of them set 2 iref
xmlc low_cascode VCN low_mirror VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=2 ad=0.145 as=0.29 pd=1.58 ps=3.16 $ one finger a unit, as xmfc
xmls tail SAE_L low_cascode VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small drop at 2 iref

* latch enable
xmep latch_enable_n SAL VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmen latch_enable_n SAL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmbp latch_enable latch_enable_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the switch, the feedback and the hold chain
xmbn latch_enable latch_enable_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* output hold
* The hold and the sense reset follow the latch switch by one and two gates, so they act only
* once the latch has closed on the falling SAL edge.
xmhp hold_n latch_enable VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmhn hold_n latch_enable VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmgp hold hold_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmgn hold hold_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmh output hold VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, restores the output within one half tick

* output inverter
* The pull-down mirrors a replica of xmip whose gate is on the mirror node, so the inverter trips
* with the amplifier balanced in both modes. A sink ratioed to the tail trips 20 mV off at ff_hot,
* because the short pull-up sees twice the drain voltage of xm4 and its DIBL shifts the threshold.
xmip sense output VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ an eighth of xm4, so the stage draws an eighth of the tail
xmrp replica mirror VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matches xmip
xmrn replica replica VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, lifts the replica node toward the latch threshold
xmsn sense replica VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xmrn
xmir sense hold_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeps sense low outside the window and in standby

* latch
xmtn sense latch_enable latch VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmtp sense latch_enable_n latch VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmlp latch_n latch VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmln latch_n latch VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmfp1 feedback_p latch_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmfp2 latch latch_enable feedback_p VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmfn2 latch latch_enable_n feedback_n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmfn1 feedback_n latch_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* output driver
xmqp Q latch_n VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ drives the output cell and its wire
xmqn Q latch_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ as xmqp

.ends rf_sense
