* saimp output buffer
.subckt saimp_buffer IN OUT IB VDD VSS

* reference
XMREF IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 20 uA diode

* reference noise filter
* The reference's own noise, copied eleven times into the follower, was the largest noise at OUT.
* A resistor and a MIM to VDD put a pole near 80 kHz on the copies' gate.
XRF IB FILT VSS sky130_fd_pr__res_high_po w=0.35 l=199.3 $ 200 kOhm, carries no DC current
XCRF VDD FILT sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7 $ 10 pF

* current source
XMS1 OUT FILT VDD VDD sky130_fd_pr__pfet_01v8 w=55 l=0.5 nf=1 ad=15.95 as=15.95 pd=110.58 ps=110.58 $ 4 x 55 uA, Vdsat near 0.12 V
XMS2 OUT FILT VDD VDD sky130_fd_pr__pfet_01v8 w=55 l=0.5 nf=1 ad=15.95 as=15.95 pd=110.58 ps=110.58
XMS3 OUT FILT VDD VDD sky130_fd_pr__pfet_01v8 w=55 l=0.5 nf=1 ad=15.95 as=15.95 pd=110.58 ps=110.58
XMS4 OUT FILT VDD VDD sky130_fd_pr__pfet_01v8 w=55 l=0.5 nf=1 ad=15.95 as=15.95 pd=110.58 ps=110.58

* follower
XMF VSS IN OUT OUT sky130_fd_pr__pfet_01v8_lvt w=250 l=0.35 nf=1 ad=72.5 as=72.5 pd=500.6 ps=500.6 $ moderate inversion, gm above 2.4 mS at 125 C
.ends
