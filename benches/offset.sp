saimp driver output offset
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

* logic levels at rest: pass B, reset code 16, subtractor zeroed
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
op
let offset = (v(xafe.vout) - v(vin))*1000
echo "operating point: VOUT $&v(xafe.vout) V, VIN $&v(vin) V"
echo "vout_offset_mv = $&offset"
echo "vout_dc_v = $&v(xafe.vout)"
.endc
.end
