* saimp subtractor capacitor network
.subckt saimp_diffnet SP SN VREF OUT AP AN ZERO VSS

* input capacitors
XCINP AP SP sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6 $ 0.5 pF
XCINN AN SN sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6

* feedback capacitors
XCFBP AP VREF sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6 $ equal to Cin, unity gain
XCFBN AN OUT sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6

* pseudo-resistors
XMRP1 MIDP MIDP AP AP sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMRP2 MIDP MIDP VREF VREF sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMRN1 MIDN MIDN AN AN sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMRN2 MIDN MIDN OUT OUT sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* reset switches
XMZP AP ZERO VREF VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, adds little to AP
XMZN AN ZERO OUT VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends
