* saimp trimmed feedback network
.subckt saimp_feedback OUT ANT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDD VSS

* rf
XRF OUT ANT VSS sky130_fd_pr__res_high_po w=0.35 l=99.54 $ 100 kOhm with the head resistance

* fixed cf, 8.22 pF in four plates
* The fixed part is 8.4 pF less Cin/2 of the subtractor (0.25 pF) and the OUT to ANT wiring (0.03 pF),
* plus one unit, which moves the stored codes from 5 and 29 to about 4 and 28 at ss_cold and ff_hot.
XCF0 OUT ANT sky130_fd_pr__cap_mim_m3_1 w=31.91 l=31.91 $ 2.055 pF each
XCF1 OUT ANT sky130_fd_pr__cap_mim_m3_1 w=31.91 l=31.91
XCF2 OUT ANT sky130_fd_pr__cap_mim_m3_1 w=31.91 l=31.91
XCF3 OUT ANT sky130_fd_pr__cap_mim_m3_1 w=31.91 l=31.91

* bit 0, 1 unit of 103.2 fF
XI0N trimb0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XI0P trimb0 TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC0_0 OUT bottom0 sky130_fd_pr__cap_mim_m3_1 w=7.035 l=7.035 $ 103.2 fF with the 0.15 um edge growth
XA0N ANT TRIM0 bottom0 VSS sky130_fd_pr__nfet_01v8_lvt w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ unit switch, omega Ron Ct near 0.02 cold
XA0P ANT trimb0 bottom0 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XO0N OUT trimb0 bottom0 VSS sky130_fd_pr__nfet_01v8_lvt w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XO0P OUT TRIM0 bottom0 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 1, 2 units of 103.2 fF
XI1N trimb1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XI1P trimb1 TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC1_0 OUT bottom1 sky130_fd_pr__cap_mim_m3_1 w=7.035 l=7.035
XC1_1 OUT bottom1 sky130_fd_pr__cap_mim_m3_1 w=7.035 l=7.035
XA1N ANT TRIM1 bottom1 VSS sky130_fd_pr__nfet_01v8_lvt w=1.1 l=0.15 nf=2 ad=0.319 as=0.319 pd=3.36 ps=3.36
XA1P ANT trimb1 bottom1 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
XO1N OUT trimb1 bottom1 VSS sky130_fd_pr__nfet_01v8_lvt w=1.1 l=0.15 nf=2 ad=0.319 as=0.319 pd=3.36 ps=3.36
XO1P OUT TRIM1 bottom1 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16

* bit 2, 4 units of 103.2 fF
XI2N trimb2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XI2P trimb2 TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC2_0 OUT bottom2 sky130_fd_pr__cap_mim_m3_1 w=7.035 l=7.035
XC2_1 OUT bottom2 sky130_fd_pr__cap_mim_m3_1 w=7.035 l=7.035
XC2_2 OUT bottom2 sky130_fd_pr__cap_mim_m3_1 w=7.035 l=7.035
XC2_3 OUT bottom2 sky130_fd_pr__cap_mim_m3_1 w=7.035 l=7.035
XA2N ANT TRIM2 bottom2 VSS sky130_fd_pr__nfet_01v8_lvt w=2.2 l=0.15 nf=4 ad=0.638 as=0.638 pd=6.72 ps=6.72
XA2P ANT trimb2 bottom2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32
XO2N OUT trimb2 bottom2 VSS sky130_fd_pr__nfet_01v8_lvt w=2.2 l=0.15 nf=4 ad=0.638 as=0.638 pd=6.72 ps=6.72
XO2P OUT TRIM2 bottom2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32

* bit 3, 8 units of 103.2 fF
XI3N trimb3 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XI3P trimb3 TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC3_0 OUT bottom3 sky130_fd_pr__cap_mim_m3_1 w=7.035 l=7.035
XC3_1 OUT bottom3 sky130_fd_pr__cap_mim_m3_1 w=7.035 l=7.035
XC3_2 OUT bottom3 sky130_fd_pr__cap_mim_m3_1 w=7.035 l=7.035
XC3_3 OUT bottom3 sky130_fd_pr__cap_mim_m3_1 w=7.035 l=7.035
XC3_4 OUT bottom3 sky130_fd_pr__cap_mim_m3_1 w=7.035 l=7.035
XC3_5 OUT bottom3 sky130_fd_pr__cap_mim_m3_1 w=7.035 l=7.035
XC3_6 OUT bottom3 sky130_fd_pr__cap_mim_m3_1 w=7.035 l=7.035
XC3_7 OUT bottom3 sky130_fd_pr__cap_mim_m3_1 w=7.035 l=7.035
XA3N ANT TRIM3 bottom3 VSS sky130_fd_pr__nfet_01v8_lvt w=4.4 l=0.15 nf=8 ad=1.276 as=1.276 pd=13.44 ps=13.44
XA3P ANT trimb3 bottom3 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=8 ad=2.32 as=2.32 pd=20.64 ps=20.64
XO3N OUT trimb3 bottom3 VSS sky130_fd_pr__nfet_01v8_lvt w=4.4 l=0.15 nf=8 ad=1.276 as=1.276 pd=13.44 ps=13.44
XO3P OUT TRIM3 bottom3 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=8 ad=2.32 as=2.32 pd=20.64 ps=20.64

* bit 4, 16 units of 103.2 fF
XI4N trimb4 TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XI4P trimb4 TRIM4 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC4_0 OUT bottom4 sky130_fd_pr__cap_mim_m3_1 w=7.035 l=7.035
XC4_1 OUT bottom4 sky130_fd_pr__cap_mim_m3_1 w=7.035 l=7.035
XC4_2 OUT bottom4 sky130_fd_pr__cap_mim_m3_1 w=7.035 l=7.035
XC4_3 OUT bottom4 sky130_fd_pr__cap_mim_m3_1 w=7.035 l=7.035
XC4_4 OUT bottom4 sky130_fd_pr__cap_mim_m3_1 w=7.035 l=7.035
XC4_5 OUT bottom4 sky130_fd_pr__cap_mim_m3_1 w=7.035 l=7.035
XC4_6 OUT bottom4 sky130_fd_pr__cap_mim_m3_1 w=7.035 l=7.035
XC4_7 OUT bottom4 sky130_fd_pr__cap_mim_m3_1 w=7.035 l=7.035
XC4_8 OUT bottom4 sky130_fd_pr__cap_mim_m3_1 w=7.035 l=7.035
XC4_9 OUT bottom4 sky130_fd_pr__cap_mim_m3_1 w=7.035 l=7.035
XC4_10 OUT bottom4 sky130_fd_pr__cap_mim_m3_1 w=7.035 l=7.035
XC4_11 OUT bottom4 sky130_fd_pr__cap_mim_m3_1 w=7.035 l=7.035
XC4_12 OUT bottom4 sky130_fd_pr__cap_mim_m3_1 w=7.035 l=7.035
XC4_13 OUT bottom4 sky130_fd_pr__cap_mim_m3_1 w=7.035 l=7.035
XC4_14 OUT bottom4 sky130_fd_pr__cap_mim_m3_1 w=7.035 l=7.035
XC4_15 OUT bottom4 sky130_fd_pr__cap_mim_m3_1 w=7.035 l=7.035
XA4N ANT TRIM4 bottom4 VSS sky130_fd_pr__nfet_01v8_lvt w=8.8 l=0.15 nf=16 ad=2.552 as=2.552 pd=26.88 ps=26.88
XA4P ANT trimb4 bottom4 VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=16 ad=4.64 as=4.64 pd=41.28 ps=41.28
XO4N OUT trimb4 bottom4 VSS sky130_fd_pr__nfet_01v8_lvt w=8.8 l=0.15 nf=16 ad=2.552 as=2.552 pd=26.88 ps=26.88
XO4P OUT TRIM4 bottom4 VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=16 ad=4.64 as=4.64 pd=41.28 ps=41.28
.ends
