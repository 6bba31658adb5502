saimp bias start-up from a supply ramp
.param ramp_us=1

* supply ramp
VDD vdd 0 dc {vdd} pwl(0 0 {ramp_us*1u} {vdd})

* bias under test
XBIAS vdd 0 ndrv nsub nbuf saimp_bias

* block reference diodes
VSENSE ldrv ndrv 0
XLDRV ldrv ldrv vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLSUB nsub nsub vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLBUF nbuf nbuf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.tran 2n {ramp_us*1u+20u} 0 10n

.control
save v(vdd) i(VSENSE) i(VDD) v(ndrv) v(xbias.nbias) v(xbias.pgate) v(xbias.kick) v(xbias.nsource)

* take the working current at full supply
echo "startup: operating point at full supply"
op
let iwork = i(VSENSE)
let itotal = -i(VDD)
let vfull = v(vdd)
echo "startup: iref $&iwork A, supply $&itotal A, IB_DRV at $&v(ndrv) V"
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
let ibias_total_ua = op1.itotal*1e6
echo "t_start_us = $&t_start_us"
echo "iref_ua = $&iref_ua"
echo "ibias_total_ua = $&ibias_total_ua"
.endc
.end
