saimp driver loop gain
.param vcm={vdd/2}
.param vin_offset=0
.param code=16
.param antenna=1
.param cboard={antenna > 0.5 ? 100n : 1e-18}

* supply and 20 uA reference (ideal sink stands in for saimp_bias)
VDD vdd 0 {vdd}
IIB ib 0 20u

* stimulus from 50 Ohm
VIN vin_src 0 {vcm+vin_offset}
RIN vin_src inp 50

* driver under test
X1 vdd 0 inp inn out ib saimp_driver

* Tian probe at the driver's inverting input
VPROBE inn ant DC 0 AC 0
IPROBE 0 ant DC 0 AC 0

* feedback network and subtractor input (kit stand-ins for saimp_feedback and saimp_select)
* The trim part is one capacitor of (code + 1) units over a fixed part one unit smaller,
* so that code 0 keeps a legal geometry.
XCF out ant sky130_fd_pr__cap_mim_m3_1 w=64.25 l=64.25
XCT out ant sky130_fd_pr__cap_mim_m3_1 w={((code+1)*103.2-3.28)/20.33} l=10
XRF out ant 0 sky130_fd_pr__res_high_po w=0.35 l=99.6
XRSEL out sp 0 sky130_fd_pr__res_high_po w=2 l=1
XCIN sp 0 sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65

* antenna node: inside capacitance, pad, board capacitor and antenna
XCINSIDE ant 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
CPAD ant 0 2p
CBOARD ant board {cboard}
CANT board 0 10p
LANT board antenna_l 6.65m
RANT antenna_l 0 4.4k

.control
set worst_ugf = 1e30
set worst_loop = 1e30
set worst_pm = 1e30
set worst_gain = 1e30
set failed = 0

* measure tail headroom at the low peak of the pulse
alterparam vin_offset = -0.05
reset
op
let tail_vds = v(x1.tail)*1000
set tail_vds_mv = $&tail_vds
echo "operating point at VIN = VCM - 50 mV: tail Vds $tail_vds_mv mV"

* read supply current at rest
alterparam vin_offset = 0
reset
op
let idd = -i(vdd)*1000
set idd_ma = $&idd
echo "operating point at VIN = VCM: OUT $&v(out) V, IDD $idd_ma mA"

* run loop cases, each coded as trim code times 10 plus 1 with the antenna or 0 with the pads open
foreach case 1 161 311 0 310
  let code_now = floor($case/10)
  let antenna_now = $case - 10*code_now
  set code_now = $&code_now
  set antenna_now = $&antenna_now
  alterparam code = $code_now
  alterparam antenna = $antenna_now
  reset

  * inject voltage
  alter @vprobe[acmag] = 1
  alter @iprobe[acmag] = 0
  ac dec 40 1 2g
  set vplot = $curplot
  let a = v(out)/(v(inp) - v(inn))
  let tv = -v(ant)/v(inn)

  * inject current
  alter @vprobe[acmag] = 0
  alter @iprobe[acmag] = 1
  ac dec 40 1 2g
  let a = {$vplot}.a
  let tv = {$vplot}.tv
  let ti = (1 + i(vprobe))/(-i(vprobe))
  let t = (tv*ti - 1)/(tv + ti + 2)
  let a_db = db(a)
  let t_db = db(t)
  let t_ph = 180/pi*cph(t)

  * measure crossings, each from a sentinel that a failed meas leaves in place
  let ugf = -1
  let loop = -1
  let t_phase = 1000
  let gain = -1000
  meas ac ugf when a_db=0 fall=1
  meas ac loop when t_db=0 fall=1
  meas ac t_phase find t_ph when t_db=0 fall=1
  meas ac gain find a_db at=10
  let pm = 180 + t_phase
  let ugf_mhz = ugf/1e6
  let loop_mhz = loop/1e6
  let ratio = ugf/loop
  echo "code $code_now antenna $antenna_now: ugf $&ugf_mhz MHz, loop $&loop_mhz MHz, ratio $&ratio, pm $&pm deg, gain $&gain dB"
  if ugf < 0 | loop < 0 | t_phase > 999 | gain < -999
    set failed = 1
    echo "measurement failed for case $case"
  else
    if ugf_mhz < $worst_ugf
      set worst_ugf = $&ugf_mhz
    end
    if loop_mhz < $worst_loop
      set worst_loop = $&loop_mhz
    end
    if pm < $worst_pm
      set worst_pm = $&pm
    end
    if gain < $worst_gain
      set worst_gain = $&gain
    end
  end
end

* report worst cases, or fail the run
if $failed = 0
  echo "ugf_mhz = $worst_ugf"
  echo "loop_mhz = $worst_loop"
  echo "pm_deg = $worst_pm"
  echo "dc_gain_db = $worst_gain"
  echo "tail_vds_mv = $tail_vds_mv"
  echo "idd_ma = $idd_ma"
else
  quit 1
end
.endc
.end
