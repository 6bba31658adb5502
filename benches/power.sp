saimp supply power at rest

.include cells/saimp_subtractor.spice
.include cells/saimp_afe.spice

* supply and bench levels
VDD vdd 0 {vdd}
VCMS vcm_src 0 {vdd/2}
RCM vcm_src vcm 50
VREFS vref_src 0 0.5
RREF vref_src vref 50
VINS vin_src 0 {vdd/2}
RIN vin_src vin 50

* logic levels at rest: pass B, reset code 16, subtractor zeroed as the idle controller holds it
VSEL sel 0 {vdd}
VT0 trim0 0 0
VT1 trim1 0 0
VT2 trim2 0 0
VT3 trim3 0 0
VT4 trim4 0 {vdd}
VZERO zero 0 {vdd}

XAFE vdd 0 vin vcm vref ant out sel trim0 trim1 trim2 trim3 trim4 zero saimp_afe

* pad, antenna and ADC
CPAD ant 0 2p
CBOARD ant antx 100n
C0ANT antx 0 10p
LANT antx antl 6.6538m
RANT antl 0 4385.1
CADC out 0 5p

.control
tran 10n 10u
let pw = -v(vdd)*i(VDD)
meas tran power_w avg pw from=5u to=10u
let power_mw = power_w*1000
meas tran idd_a avg i(VDD) from=5u to=10u
let idd_ma = -idd_a*1000
echo "power_mw = $&power_mw"
echo "idd_ma = $&idd_ma"
.endc
.end
