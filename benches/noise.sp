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
VZERO zero 0 0

XAFE vdd 0 vin vcm vref ant out sel trim0 trim1 trim2 trim3 trim4 zero saimp_afe

* pad, antenna and ADC
CPAD ant 0 2p
CBOARD ant antx 100n
C0ANT antx 0 10p
LANT antx antl 6.6538m
RANT antl 0 4385.1
CADC out 0 5p

.control
* pass A
noise v(out) VINS lin 1 1meg 1meg
setplot noise1
let vn_a = 1e9*inoise_spectrum[0]

* pass B
alterparam pass_b=1
reset
noise v(out) VINS lin 1 1meg 1meg
setplot noise3
let vn_b = 1e9*inoise_spectrum[0]
let vn_1mhz_nv = vn_b
if noise1.vn_a > vn_b
  let vn_1mhz_nv = noise1.vn_a
end
echo "vn_pass_a_nv = $&noise1.vn_a"
echo "vn_pass_b_nv = $&vn_b"
echo "vn_1mhz_nv = $&vn_1mhz_nv"
.endc
.end
