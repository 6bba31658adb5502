saimp bias start-up from a supply ramp
.include cells/saimp_subtractor.spice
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

* front end leaves as saimp_afe wires them, the driver reference through a sense source
Xbias vdd 0 ib_sense ib_sub ib_buf saimp_bias
VSENSE ib_drv ib_sense 0
Xdrv vdd 0 vin ant vout ib_drv saimp_driver
Xfb vout ant trim0 trim1 trim2 trim3 trim4 vdd 0 saimp_feedback
Xsel vout ant vcm sel sp sn vdd 0 saimp_select
Xsub sp sn vref sub_out ib_sub vdd 0 zero saimp_subtractor
Xbuf sub_out out ib_buf vdd 0 saimp_buffer
Cw_vout vout 0 60f
Cw_ant ant 0 80f
Cw_sp sp 0 25f
Cw_sn sn 0 25f
Cw_sub sub_out 0 20f
Cw_out out 0 40f
Cw_vin vin 0 30f
Cw_drv ib_drv 0 30f
Cw_sub_ib ib_sub 0 30f
Cw_buf_ib ib_buf 0 30f

* pad, empty board capacitor, antenna and ADC
CPAD ant 0 2p
CBOARD ant antx 100n
C0ANT antx 0 10p
LANT antx antl 6.6538m
RANT antl 0 4385.1
CADC out 0 5p

.tran 2n {ramp_us*1u+20u} 0 10n

.control
save v(vdd) i(VSENSE) i(VDD) v(ib_drv) v(xbias.nbias) v(xbias.pgate) v(xbias.kick) v(xbias.nsource)

* take the working current at full supply
echo "startup: operating point at full supply"
op
let iwork = i(VSENSE)
let itotal = -i(VDD)
let vfull = v(vdd)
echo "startup: iref $&iwork A, supply $&itotal A, IB_DRV at $&v(ib_drv) V"
echo "startup: nbias $&v(xbias.nbias) V, pgate $&v(xbias.pgate) V, nsource $&v(xbias.nsource) V, kick $&v(xbias.kick) V"

* ramp the supply
echo "startup: supply ramp"
run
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
