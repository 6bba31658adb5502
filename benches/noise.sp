saimp input-referred noise

.include cells/saimp_subtractor.spice
.include cells/saimp_afe.spice

* supply and bench levels
VDD vdd 0 {vdd}
VCMS vcm_src 0 {vdd/2}
RCM vcm_src vcm 50
VREFS vref_src 0 0.5
RREF vref_src vref 50
VINS vin_src 0 {vdd/2} ac 1
RIN vin_src vin 50

* logic levels: pass selected by VSEL, reset code 16
VSEL sel 0 {pass_b*vdd}
.param pass_b=0
VT0 trim0 0 0
VT1 trim1 0 0
VT2 trim2 0 0
VT3 trim3 0 0
VT4 trim4 0 {vdd}

* hold the subtractor's reset switches weakly on
* An operating point sees only leakage at AP and AN, where the chip has the charge of its last
* reset, so a 1 nA replica keeps both switches at tens of MOhm. Their noise is counted, so the
* estimate is pessimistic below a few hundred kHz.
IZERO 0 zero 1n
XMZR zero zero vref 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

XAFE vdd 0 vin vcm vref ant out sel trim0 trim1 trim2 trim3 trim4 zero saimp_afe

* pad, antenna and ADC
CPAD ant 0 2p
CBOARD ant antx 100n
C0ANT antx 0 10p
LANT antx antl 6.6538m
RANT antl 0 4385.1
CADC out 0 5p

.control
* pass A, the middle of three points at 1 MHz
noise v(out) VINS lin 3 0.5meg 1.5meg
setplot noise1
let vn_a_nv = 1e9*inoise_spectrum[1]
set vn_pass_a_nv = $&vn_a_nv

* pass B
alterparam pass_b=1
reset
noise v(out) VINS lin 3 0.5meg 1.5meg
setplot noise3
let vn_b_nv = 1e9*inoise_spectrum[1]
set vn_pass_b_nv = $&vn_b_nv

* worst pass
echo "vn_pass_a_nv = $vn_pass_a_nv"
echo "vn_pass_b_nv = $vn_pass_b_nv"
let worst = max(vn_b_nv, $vn_pass_a_nv)
echo "vn_1mhz_nv = $&worst"
.endc
.end
