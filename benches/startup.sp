saimp bias start-up from a supply ramp
.include benches/frontend.spice
.param ramp_us=1

* supply and bench levels ramp together from zero
VDD vdd 0 dc {vdd} pwl(0 0 {ramp_us*1u} {vdd})
ECM vcm_src 0 vdd 0 0.5
RCM vcm_src vcm 50
VREFS vref_src 0 dc 0.5 pwl(0 0 {ramp_us*1u} 0.5)
RREF vref_src vref 50
EIN vin_src 0 vdd 0 0.5
RIN vin_src vin 50

* logic at reset: pass B, code 16, subtractor zeroed
ESEL sel 0 vdd 0 1
VT0 trim0 0 0
VT1 trim1 0 0
VT2 trim2 0 0
VT3 trim3 0 0
ET4 trim4 0 vdd 0 1
EZERO zero 0 vdd 0 1

* front end, the driver reference through a sense source
Xfe vdd 0 vin vcm vref ant vout out sel trim0 trim1 trim2 trim3 trim4 zero
+ ant an an ib_sense ib_drv sub_out saimp_bench_frontend
VSENSE ib_drv ib_sense 0

* pad, empty board capacitor, antenna and ADC
CPAD ant 0 2p
CBOARD ant antx 100n
C0ANT antx 0 10p
LANT antx antl 6.6538m
RANT antl 0 4385.1
CADC out 0 5p

.tran 2n {ramp_us*1u+20u} 0 10n

.control
save v(vdd) i(VSENSE) i(VDD) v(ib_drv) v(xfe.xbias.nbias) v(xfe.xbias.pgate) v(xfe.xbias.kick) v(xfe.xbias.nsource)

* take the working current at full supply
echo "startup: operating point at full supply"
op
let iwork = i(VSENSE)
let itotal = -i(VDD)
let vfull = v(vdd)
echo "startup: iref $&iwork A, supply $&itotal A, IB_DRV at $&v(ib_drv) V"
echo "startup: nbias $&v(xfe.xbias.nbias) V, pgate $&v(xfe.xbias.pgate) V, nsource $&v(xfe.xbias.nsource) V, kick $&v(xfe.xbias.kick) V"

* ramp the supply
echo "startup: supply ramp"
run
wrdata startup.txt v(vdd) i(vsense)
let iw = op1.iwork
let ir = i(VSENSE)
let npoint = length(ir)
let index = vector(npoint)

* find where the supply crosses 1.62 V
let vstart = 1.62
if op1.vfull < 1.6205
  let vstart = op1.vfull - 0.001
end
let below = v(vdd) lt vstart
let ibelow = vecmax(below*index)
let tsupply = time[ibelow] + (time[ibelow+1] - time[ibelow])*(vstart - v(vdd)[ibelow])/(v(vdd)[ibelow+1] - v(vdd)[ibelow])

* find the last entry into +-10 % of the working current
let outside = abs(ir - iw) gt 0.1*iw
let ilast = vecmax(outside*index)
let iend = ir[npoint-1]
echo "startup: working current $&iw A, end of run $&iend A, supply at 1.62 V at $&tsupply s"

if iw < 5e-6
  echo "startup: FAIL, the operating point holds the zero-current state"
  quit 1
end
if ilast >= npoint - 1
  echo "startup: FAIL, the reference never settled inside +-10 %"
  quit 1
end

let bound = 0.9*iw
if ir[ilast] > iw
  let bound = 1.1*iw
end
let tenter = time[ilast] + (time[ilast+1] - time[ilast])*(bound - ir[ilast])/(ir[ilast+1] - ir[ilast])
let tstart = tenter - tsupply
if tstart < 0
  let tstart = 0
end

let t_start_us = tstart*1e6
let iref_ua = iw*1e6
let idd_ma = op1.itotal*1e3
echo "t_start_us = $&t_start_us"
echo "iref_ua = $&iref_ua"
echo "idd_ma = $&idd_ma"
.endc
.end
