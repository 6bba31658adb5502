saimp driver open-loop gain into a fixed load
.param vcm={vdd/2}

* supply and reference current
VDD vdd 0 {vdd}
IREF ib 0 20u

* inputs at VCM from 50 Ohm, the stimulus on INP
VIN vin_src 0 DC {vcm} AC 1
RINP vin_src inp 50
VREF ref_src 0 {vcm}
RINN ref_src inn_ac 50

* close the loop for DC only
* The inductor shorts OUT to INN at DC and the capacitor keeps INN off the reference, so the
* operating point is a follower at VCM, while at 1 Hz and above INN sits on the reference.
LFB vout inn 1g
CFB inn_ac inn 1

Xdrv vdd 0 inp inn vout ib saimp_driver
CLOAD vout 0 6p

.control
op
let idd = -i(vdd)*1000
set idd_ma = $&idd
echo "operating point: VOUT $&v(vout) V, IDD $idd_ma mA"

ac dec 40 1 2g
let a = v(vout)/(v(inp) - v(inn))
let a_db = db(a)
let a_ph = 180/pi*cph(a)

* measure from sentinels that a failed meas leaves in place
let ugf = -1
let phase = 1000
let gain = -1000
meas ac ugf when a_db=0 fall=1
meas ac phase find a_ph when a_db=0 fall=1
meas ac gain find a_db at=10
if ugf < 0 | phase > 999 | gain < -999
  echo "measurement failed"
  quit 1
end
let ugf_mhz = ugf/1e6
let pm = 180 + phase
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm"
echo "dc_gain_db = $&gain"
echo "idd_ma = $idd_ma"
.endc
.end
