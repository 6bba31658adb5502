saimp driver loop gain
.include benches/frontend.spice
.param vcm={vdd/2}
.param vin_offset=0
.param code=16
.param antenna=1
.param cboard={antenna > 0.5 ? 100n : 1e-18}
.param b0={code - 2*floor(code/2)}
.param b1={floor(code/2) - 2*floor(code/4)}
.param b2={floor(code/4) - 2*floor(code/8)}
.param b3={floor(code/8) - 2*floor(code/16)}
.param b4={floor(code/16)}

* supply and bench levels
VDD vdd 0 {vdd}
VCMS vcm_src 0 {vcm}
RCM vcm_src vcm 50
VREFS vref_src 0 0.5
RREF vref_src vref 50

* stimulus from 50 Ohm
VIN vin_src 0 {vcm+vin_offset}
RIN vin_src inp 50

* logic levels: pass A, trim code from its bits
VSEL sel 0 0
VT0 trim0 0 {b0*vdd}
VT1 trim1 0 {b1*vdd}
VT2 trim2 0 {b2*vdd}
VT3 trim3 0 {b3*vdd}
VT4 trim4 0 {b4*vdd}

* hold the subtractor's reset switches weakly on
* An operating point sees only leakage at AP and AN, where the chip has the charge of its last
* reset, so a 1 nA replica keeps both switches at tens of MOhm.
IZERO 0 zero 1n
XMZR zero zero vref 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* front end, opened at the driver's INN
Xfe vdd 0 inp vcm vref ant vout out sel trim0 trim1 trim2 trim3 trim4 zero
+ inn an an ib_drv ib_drv sub_out saimp_bench_frontend

* Tian probe at the driver's inverting input
VPROBE inn ant DC 0 AC 0
IPROBE 0 ant DC 0 AC 0

* pad, board capacitor, antenna and ADC
CPAD ant 0 2p
CBOARD ant board {cboard}
CANT board 0 10p
LANT board antenna_l 6.6538m
RANT antenna_l 0 4385.1
CADC out 0 5p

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
let tail_vds = v(xfe.xdrv.tail)*1000
set tail_vds_mv = $&tail_vds
echo "operating point at VIN = VCM - 50 mV: tail Vds $tail_vds_mv mV"

* read the driver's supply current at rest
alterparam vin_offset = 0
reset
op
let idd = -i(vdd)*1000
set idd_ma = $&idd
echo "operating point at VIN = VCM: VOUT $&v(vout) V, front end IDD $idd_ma mA"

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
  let a = v(vout)/(v(inp) - v(inn))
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
  wrdata loop_{$case}.txt t_db t_ph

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
