* saimp driver amplifier
.subckt saimp_driver VDD VSS INP INN OUT IB

* reference diode and its copies
XMPB IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt keeps IB near 0.6 V at ss_cold for the bias sink
XMPB2 nb IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 20 uA to the NMOS reference
XMPB3 nbt IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 20 uA to the tail reference
XMNB nb nb VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ unit of the sinks, L long for ro

* cascode gate bias
* The diode is standard Vt while the cascodes are lvt, so it sits lower by the Vt difference
* and leaves the mirror about 0.5 V of Vsd at every corner.
XMPC vbc vbc VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNC vbc nb VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16

* tail
XMNBT nbt nbt VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32 $ low density, Vdsat 60 mV at ss_cold
XMNT tail nbt VSS VSS sky130_fd_pr__nfet_01v8 w=320 l=1 nf=32 ad=92.8 as=92.8 pd=658.56 ps=658.56 $ 160 uA, raises the loop gain at 1 MHz at ss_cold

* input pair, body tied to source in deep n-well
XM1 x INP tail tail sky130_fd_pr__nfet_01v8_lvt w=80 l=1 nf=16 ad=23.2 as=23.2 pd=169.28 ps=169.28 $ weak inversion, gm 1.1 mS at 60 uA
XM2 a INN tail tail sky130_fd_pr__nfet_01v8_lvt w=80 l=1 nf=16 ad=23.2 as=23.2 pd=169.28 ps=169.28 $ matches XM1

* load mirror
XM3 s3 a VDD VDD sky130_fd_pr__pfet_01v8 w=26 l=0.5 nf=2 ad=7.54 as=7.54 pd=53.16 ps=53.16 $ same density as XM7, so x rests at a
XM4 y a VDD VDD sky130_fd_pr__pfet_01v8 w=26 l=0.5 nf=2 ad=7.54 as=7.54 pd=53.16 ps=53.16 $ matches XM3

* common-gate buffer and its extra current
* Both sides carry 140 uA more than the pair, which raises gm of XM6 well above gm of the pair
* and moves the pole at y far beyond the crossover. The extra current is added on both sides,
* so a ratio error of the PMOS sources against the NMOS sinks is absorbed by XM3 and gives no offset.
XM3B s3 IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=56 l=1.5 nf=7 ad=16.24 as=16.24 pd=116.06 ps=116.06 $ 7 units of XMPB
XM4B y IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=56 l=1.5 nf=7 ad=16.24 as=16.24 pd=116.06 ps=116.06 $ 7 units of XMPB
XM5 a vbc s3 VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 nf=20 ad=46.4 as=46.4 pd=331.6 ps=331.6 $ keeps XM3 Vsd equal to XM4
XM6 x vbc y VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 nf=20 ad=46.4 as=46.4 pd=331.6 ps=331.6 $ gm 2.4 mS at tt, wide for low Vsg
XMNA a nb VSS VSS sky130_fd_pr__nfet_01v8 w=140 l=2 nf=14 ad=40.6 as=40.6 pd=288.12 ps=288.12 $ 7 units of XMNB
XMNX x nb VSS VSS sky130_fd_pr__nfet_01v8 w=140 l=2 nf=14 ad=40.6 as=40.6 pd=288.12 ps=288.12 $ 7 units of XMNB

* compensation into the low-impedance node
XCC OUT y sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ 2 pF, UGF about 80 MHz

* output stage
XM7 OUT x VDD VDD sky130_fd_pr__pfet_01v8 w=240 l=0.5 nf=48 ad=69.6 as=69.6 pd=507.84 ps=507.84 $ 0.6 mA, gm 5.9 mS at tt
XM8 OUT nb VSS VSS sky130_fd_pr__nfet_01v8 w=440 l=1 nf=44 ad=127.6 as=127.6 pd=905.52 ps=905.52 $ L 1 for gain, sets the output current
.ends
