* saimp pass select
.subckt saimp_select VOUT ANT VCM SEL SP SN VDD VSS

* sel inverter
XINVN selb SEL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XINVP selb SEL VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Each PMOS is split in two with its n-well on the midpoint, so that no p+/n-well junction
* of an off gate conducts when ANT sits near 0 V at power-up with VOUT near VDD.

* pass A, VOUT to SP
XAPN VOUT selb SP VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32 $ carries the lower half of the range cold
XAPP1 VOUT SEL apmid apmid sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=10 ad=17.4 as=17.4 pd=125.8 ps=125.8 $ sets the worst Ron, 470 Ohm at ss_cold
XAPP2 apmid SEL SP apmid sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=10 ad=17.4 as=17.4 pd=125.8 ps=125.8

* pass A, ANT to SN
XANN ANT selb SN VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
XANP1 ANT SEL anmid anmid sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=10 ad=17.4 as=17.4 pd=125.8 ps=125.8
XANP2 anmid SEL SN anmid sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=10 ad=17.4 as=17.4 pd=125.8 ps=125.8

* pass B, ANT to SP
XBPN ANT SEL SP VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
XBPP1 ANT selb bpmid bpmid sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=10 ad=17.4 as=17.4 pd=125.8 ps=125.8
XBPP2 bpmid selb SP bpmid sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=10 ad=17.4 as=17.4 pd=125.8 ps=125.8

* pass B, VCM to SN
XBNN VCM SEL SN VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
XBNP1 VCM selb bnmid bnmid sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=10 ad=17.4 as=17.4 pd=125.8 ps=125.8
XBNP2 bnmid selb SN bnmid sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=10 ad=17.4 as=17.4 pd=125.8 ps=125.8
.ends
