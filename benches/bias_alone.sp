saimp bias reference alone after a supply ramp
.param ramp_us=10

* supply ramps from zero, every output sinks from a held 0.6 V
VDD vdd 0 dc {vdd} pwl(0 0 {ramp_us*1u} {vdd})
VDRV ib_drv 0 0.6
VSUB ib_sub 0 0.6
VBUF ib_buf 0 0.6
Xbias vdd 0 ib_drv ib_sub ib_buf saimp_bias

.tran 10n {ramp_us*1u+20u} 0 20n

.control
save v(vdd) i(VDRV) i(VSUB) i(VBUF) i(VDD)

* ramp the supply and let the reference settle
echo "bias_alone: supply ramp over 10 us, 20 us at full supply"
run
let npoint = length(time)
if npoint < 100
  echo "bias_alone: FAIL, the transient stopped after $&npoint points"
  quit 1
end

* read the sinks over the last 5 us
let tend = time[npoint-1]
let late = time ge (tend - 5u)
let idrv = -i(VDRV)
let isub = -i(VSUB)
let ibuf = -i(VBUF)
let ihigh = vecmax(idrv*late)
let ilow = -vecmax(-idrv*late - (1 - late)*1)
let iref = idrv[npoint-1]
let isub_end = isub[npoint-1]
let ibuf_end = ibuf[npoint-1]
let idd = -i(VDD)[npoint-1]
echo "bias_alone: IB_DRV $&iref A, IB_SUB $&isub_end A, IB_BUF $&ibuf_end A, supply $&idd A"

* refuse a reference that is off or still moving
if iref < 1e-7
  echo "bias_alone: FAIL, no current into IB_DRV, the core stayed off"
  quit 1
end
if ihigh - ilow > 0.01*iref
  echo "bias_alone: FAIL, IB_DRV moves from $&ilow A to $&ihigh A over the last 5 us"
  quit 1
end

let iref_ua = iref*1e6
echo "iref_ua = $&iref_ua"
.endc
.end
