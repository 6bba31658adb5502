saimp driver output offset
.param vcm={vdd/2}

* supply and 20 uA reference (ideal sink stands in for saimp_bias)
VDD vdd 0 {vdd}
IIB ib 0 20u

* stimulus at rest from 50 Ohm
VIN vin_src 0 {vcm}
RIN vin_src inp 50

* driver in its channel loop
X1 vdd 0 inp ant out ib saimp_driver

* feedback network at code 16 and subtractor input (kit stand-ins for saimp_feedback and saimp_select)
XCF out ant sky130_fd_pr__cap_mim_m3_1 w=64.25 l=64.25
XCT out ant sky130_fd_pr__cap_mim_m3_1 w=86.13 l=10
XRF out ant 0 sky130_fd_pr__res_high_po w=0.35 l=99.6
XRSEL out sp 0 sky130_fd_pr__res_high_po w=2 l=1
XCIN sp 0 sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65

* antenna node: inside capacitance, pad, board capacitor and antenna
XCINSIDE ant 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
CPAD ant 0 2p
CBOARD ant board 100n
CANT board 0 10p
LANT board antenna_l 6.65m
RANT antenna_l 0 4.4k

.control
op
let offset = (v(out) - v(inp))*1000
echo "operating point: OUT $&v(out) V, INP $&v(inp) V"
echo "vout_offset_mv = $&offset"
.endc
.end
