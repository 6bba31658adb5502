* saimp subtractor OTA
.subckt saimp_fcota VDD VSS INP INN OUT IB

* reference
XMREF IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 20 uA diode, low overdrive
XMRN VBN IB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 20 uA to the sink diode
XMRC VBNC IB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 20 uA to the cascode diode

* bias diodes
* The fold nodes sit at the reference current times XRBN. That current rises from 14 uA at
* ss_cold to 33 uA at ff_hot together with the sinks' Vdsat, so sinks and cascodes keep margin.
XMBN VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=1 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 1/8 of a sink
XMBC VBNC VBNC NSET VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ cascode replica, density of XM5
XRBN NSET VSS VSS sky130_fd_pr__res_high_po w=0.35 l=5 $ 5.4 kOhm, fold nodes 0.09 V at ss_cold to 0.19 V at ff_hot
XMPC VBPC VBN VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=1 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 20 uA
XMBP VBPC VBPC PSET VDD sky130_fd_pr__pfet_01v8_lvt w=5.33 l=0.5 nf=1 ad=1.55 as=1.55 pd=11.24 ps=11.24 $ cascode replica, 20 uA
XRBP VDD PSET VSS sky130_fd_pr__res_high_po w=0.35 l=12 $ 12.4 kOhm, keeps XM9 out of triode at ff_hot

* tail
XMT1 TAIL IB VDD VDD sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ 4 x 50 uA
XMT2 TAIL IB VDD VDD sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMT3 TAIL IB VDD VDD sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMT4 TAIL IB VDD VDD sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58

* input pair
XM1 FOLDL INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ lvt for headroom at 0.5 V, body on its source
XM2 FOLDR INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* fold sinks
XM3 FOLDL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=192 l=1 nf=1 ad=55.68 as=55.68 pd=384.6 ps=384.6 $ 160 uA, Vdsat 0.14 V at ff_hot under a 0.19 V fold node
XM4 FOLDR VBN VSS VSS sky130_fd_pr__nfet_01v8 w=192 l=1 nf=1 ad=55.68 as=55.68 pd=384.6 ps=384.6

* nmos cascodes
XM5 MIRROR VBNC FOLDL VSS sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ 60 uA branch, Vdsat 0.12 V at ff_hot for 0.1 V of margin at OUT = 0.4 V
XM6 OUT VBNC FOLDR VSS sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58

* pmos cascode mirror
XM7 TOPL MIRROR VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ standard Vt gives the lvt cascode room at ff_hot
XM8 TOPR MIRROR VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM9 MIRROR VBPC TOPL VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM10 OUT VBPC TOPR VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* output compensation
XCO OUT VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF, keeps 54 deg with ZERO closed at ff_hot
.ends
