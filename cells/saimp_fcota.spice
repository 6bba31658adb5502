* saimp subtractor OTA
.subckt saimp_fcota VDD VSS INP INN OUT IB

* reference
XMREF IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 20 uA diode, low overdrive
XMRN VBN IB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 20 uA to the sink diode
XMRC VBNC IB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 20 uA to the cascode diode

* bias diodes
XMBN VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 1/8 of a sink
XMBC VBNC VBNC NSET VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode replica, 20 uA
XRBN NSET VSS VSS sky130_fd_pr__res_high_po w=0.35 l=10.1 $ 11 kOhm, puts the fold nodes at 0.22 V
XMPC VBPC VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 20 uA
XMBP VBPC VBPC PSET VDD sky130_fd_pr__pfet_01v8_lvt w=5.33 l=0.5 nf=1 ad=1.55 as=1.55 pd=11.24 ps=11.24 $ cascode replica, 20 uA
XRBP VDD PSET VSS sky130_fd_pr__res_high_po w=0.35 l=19.6 $ 20 kOhm, 0.4 V across the mirror

* tail
XMT1 TAIL IB VDD VDD sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ 4 x 50 uA
XMT2 TAIL IB VDD VDD sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMT3 TAIL IB VDD VDD sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMT4 TAIL IB VDD VDD sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58

* input pair
XM1 FOLDL INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ lvt for headroom at 0.5 V, body on its source
XM2 FOLDR INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* fold sinks
XM3 FOLDL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=96 l=1 nf=1 ad=27.84 as=27.84 pd=192.6 ps=192.6 $ 160 uA, low Vdsat, L 1 for output resistance
XM4 FOLDR VBN VSS VSS sky130_fd_pr__nfet_01v8 w=96 l=1 nf=1 ad=27.84 as=27.84 pd=192.6 ps=192.6

* nmos cascodes
XM5 MIRROR VBNC FOLDL VSS sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 60 uA branch
XM6 OUT VBNC FOLDR VSS sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* pmos cascode mirror
XM7 TOPL MIRROR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ lvt keeps the mirror node high, short for a fast mirror pole
XM8 TOPR MIRROR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM9 MIRROR VBPC TOPL VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM10 OUT VBPC TOPR VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends
