saimp power-up with the antenna's board capacitor empty
.include cells/saimp_subtractor.spice
.include cells/saimp_afe.spice
.param ramp_us=10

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

* ZERO released at 16 ms, as the controller does 2 us after the first SEL edge of an acquisition
VZCTL zero_ctl 0 pwl(0 1 16m 1 16.0000005m 0)
BZERO zero 0 v = v(vdd)*v(zero_ctl)

XAFE vdd 0 vin vcm vref ant out sel trim0 trim1 trim2 trim3 trim4 zero saimp_afe

* pad, empty board capacitor, antenna and ADC
CPAD ant 0 2p
CBOARD ant antx 100n
C0ANT antx 0 10p
LANT antx antl 6.6538m
RANT antl 0 4385.1
CADC out 0 5p

.control
save v(vdd) v(xafe.vout) v(ant) v(xafe.sp) v(xafe.sn) v(vcm) v(xafe.xsub.ap) v(xafe.xsub.an) v(vref) v(xafe.sub_out)
+ v(xafe.xfb.bottom0) v(xafe.xfb.bottom1) v(xafe.xfb.bottom2) v(xafe.xfb.bottom3) v(xafe.xfb.bottom4)

* junction currents of every switch PMOS
set switches = ( m.xafe.xsel.xapp.msky130_fd_pr__pfet_01v8_lvt )
set switches = ( $switches m.xafe.xsel.xanp.msky130_fd_pr__pfet_01v8_lvt )
set switches = ( $switches m.xafe.xsel.xbpp.msky130_fd_pr__pfet_01v8_lvt )
set switches = ( $switches m.xafe.xsel.xbnp.msky130_fd_pr__pfet_01v8_lvt )
set switches = ( $switches m.xafe.xfb.xa0p.msky130_fd_pr__pfet_01v8_lvt )
set switches = ( $switches m.xafe.xfb.xo0p.msky130_fd_pr__pfet_01v8_lvt )
set switches = ( $switches m.xafe.xfb.xa1p.msky130_fd_pr__pfet_01v8_lvt )
set switches = ( $switches m.xafe.xfb.xo1p.msky130_fd_pr__pfet_01v8_lvt )
set switches = ( $switches m.xafe.xfb.xa2p.msky130_fd_pr__pfet_01v8_lvt )
set switches = ( $switches m.xafe.xfb.xo2p.msky130_fd_pr__pfet_01v8_lvt )
set switches = ( $switches m.xafe.xfb.xa3p.msky130_fd_pr__pfet_01v8_lvt )
set switches = ( $switches m.xafe.xfb.xo3p.msky130_fd_pr__pfet_01v8_lvt )
set switches = ( $switches m.xafe.xfb.xa4p.msky130_fd_pr__pfet_01v8_lvt )
set switches = ( $switches m.xafe.xfb.xo4p.msky130_fd_pr__pfet_01v8_lvt )
foreach device $switches
  save @{$device}[ibs] @{$device}[ibd]
end

* every node starts uncharged
tran 100n 16.018m 0 2u uic

* worst forward bias of a switch's p+ side against its n-well on VDD
let forward = vecmax(v(xafe.vout) - v(vdd))
let forward = max(forward, vecmax(v(ant) - v(vdd)))
let forward = max(forward, vecmax(v(xafe.sp) - v(vdd)))
let forward = max(forward, vecmax(v(xafe.sn) - v(vdd)))
let forward = max(forward, vecmax(v(vcm) - v(vdd)))
let forward = max(forward, vecmax(v(xafe.xfb.bottom0) - v(vdd)))
let forward = max(forward, vecmax(v(xafe.xfb.bottom1) - v(vdd)))
let forward = max(forward, vecmax(v(xafe.xfb.bottom2) - v(vdd)))
let forward = max(forward, vecmax(v(xafe.xfb.bottom3) - v(vdd)))
let forward = max(forward, vecmax(v(xafe.xfb.bottom4) - v(vdd)))
let well_forward_mv = 1000*forward
let junction = 0
foreach device $switches
  let junction = max(junction, vecmax(abs(@{$device}[ibs])))
  let junction = max(junction, vecmax(abs(@{$device}[ibd])))
end
let well_current_na = 1e9*junction

* last time the driver was more than 1 mV out of its loop
let npoint = length(time)
let index = vector(npoint)
let outside = abs(v(xafe.vout) - v(ant)) gt 1m
let ilast = vecmax(outside*index)
let settle_ms = 1000*time[ilast]

* subtractor inputs against their bias 18 us after ZERO fell, where the first FIRE comes
let ap_offset_mv = 1000*(v(xafe.xsub.ap)[npoint-1] - v(vref)[npoint-1])
let an_offset_mv = 1000*(v(xafe.xsub.an)[npoint-1] - v(xafe.sub_out)[npoint-1])

if ilast < npoint - 1
  echo "well_forward_mv = $&well_forward_mv"
  echo "well_current_na = $&well_current_na"
  echo "ant_settle_ms = $&settle_ms"
  echo "ap_offset_mv = $&ap_offset_mv"
else
  echo "powerup: the driver never settled into its loop"
  quit 1
end
.endc
.end
