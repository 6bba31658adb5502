* saimp output buffer
.subckt saimp_buffer IN OUT IB VDD VSS

* reference
XMREF IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 20 uA diode

* current source
XMS1 OUT IB VDD VDD sky130_fd_pr__pfet_01v8 w=55 l=0.5 nf=1 ad=15.95 as=15.95 pd=110.58 ps=110.58 $ 4 x 55 uA, Vdsat near 0.12 V
XMS2 OUT IB VDD VDD sky130_fd_pr__pfet_01v8 w=55 l=0.5 nf=1 ad=15.95 as=15.95 pd=110.58 ps=110.58
XMS3 OUT IB VDD VDD sky130_fd_pr__pfet_01v8 w=55 l=0.5 nf=1 ad=15.95 as=15.95 pd=110.58 ps=110.58
XMS4 OUT IB VDD VDD sky130_fd_pr__pfet_01v8 w=55 l=0.5 nf=1 ad=15.95 as=15.95 pd=110.58 ps=110.58

* follower
XMF VSS IN OUT OUT sky130_fd_pr__pfet_01v8_lvt w=250 l=0.35 nf=1 ad=72.5 as=72.5 pd=500.6 ps=500.6 $ moderate inversion, gm above 2.4 mS at 125 C
.ends
