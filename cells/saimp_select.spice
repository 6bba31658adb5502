* saimp pass select
.subckt saimp_select VOUT ANT VCM SEL SP SN VDD VSS

* sel inverter
XINVN selb SEL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XINVP selb SEL VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Every PMOS sits in an n-well on VDD, so no p+/n-well junction conducts at power-up or at 125 C.
* A well on the midpoint of a split gate floated while the gate was off, and at 125 C its
* junctions rectified the pulse, which made the current into ANT depend on the pulse's amplitude.

* pass A, VOUT to SP
XAPN VOUT selb SP VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32 $ carries the lower half of the range cold
XAPP VOUT SEL SP VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=10 ad=17.4 as=17.4 pd=125.8 ps=125.8 $ sets the worst Ron, 400 Ohm at ss_cold

* pass A, ANT to SN
XANN ANT selb SN VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
XANP ANT SEL SN VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=10 ad=17.4 as=17.4 pd=125.8 ps=125.8

* pass B, ANT to SP
XBPN ANT SEL SP VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
XBPP ANT selb SP VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=10 ad=17.4 as=17.4 pd=125.8 ps=125.8

* pass B, VCM to SN
XBNN VCM SEL SN VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
XBNP VCM selb SN VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=10 ad=17.4 as=17.4 pd=125.8 ps=125.8
.ends
