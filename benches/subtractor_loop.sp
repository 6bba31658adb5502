saimp subtractor loop gain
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
.param reset_mode=0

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

* ZERO asserted from 50 Ohm in the reset mode
VZON zero_drive 0 {vdd}
RZON zero_drive zero {reset_mode > 0.5 ? 50 : 1e15}

* front end, opened at the subtractor OTA's INN
Xfe vdd 0 inp vcm vref ant vout out sel trim0 trim1 trim2 trim3 trim4 zero
+ ant inn an ib_drv ib_drv sub_out saimp_bench_frontend

* buffer at the highest input, with a reference of its own
Xbias_high vdd 0 ib_spare1 ib_spare2 ib_high saimp_bias
Xbuf_high in_high out_high ib_high vdd 0 saimp_buffer
VHIGH in_high 0 0.6
CADC_HIGH out_high 0 5p
VSPARE1 vdd ib_spare1 0
VSPARE2 vdd ib_spare2 0

* Tian probe at the OTA's negative input
VPROBE inn an DC 0 AC 0
IPROBE 0 an DC 0 AC 0

* pad, antenna and ADC
CPAD ant 0 2p
CBOARD ant board {cboard}
CANT board 0 10p
LANT board antenna_l 6.6538m
RANT antenna_l 0 4385.1
CADC out 0 5p

.control
set pm_modes = ""
set worst_pm = 1e30
set failed = 0

* run the loop in the recording mode, then with the reset switches closed
foreach mode 0 1
  alterparam reset_mode = $mode
  reset

  * operating point
  op
  if $mode = 0
    let vsup = v(vdd)
    let ap_offset = (v(xfe.ap) - 0.5) * 1000
    let an_offset = (v(an) - v(sub_out)) * 1000
    let tail_vsd = vsup - v(xfe.xota.tail)
    let top_vsd = vsup - v(xfe.xota.topr)
    let buffer_vsd = vsup - v(out)
    let buffer_vsd_high = vsup - v(out_high)
    echo "vout_dc_v = $&v(sub_out)"
    echo "ap_offset_mv = $&ap_offset"
    echo "an_offset_mv = $&an_offset"
    echo "tail_vsd_v = $&tail_vsd"
    echo "fold_v = $&v(xfe.xota.foldr)"
    echo "mirror_v = $&v(xfe.xota.mirror)"
    echo "top_vsd_v = $&top_vsd"
    echo "buffer_out_dc_v = $&v(out)"
    echo "buffer_source_vsd_v = $&buffer_vsd"
    echo "buffer_source_vsd_high_v = $&buffer_vsd_high"
  end

  * voltage injection
  alter @vprobe[acmag] = 1
  alter @iprobe[acmag] = 0
  ac dec 40 1k 10g
  set vplot = $curplot
  let tv = -v(an) / v(inn)
  let aol = v(sub_out) / (v(xfe.ap) - v(inn))
  let aol_db = db(aol)
  let buffer_ratio = mag(v(out) / v(sub_out))
  let buffer_db = db(buffer_ratio)
  let gbw_hz = -1
  let buffer_gain_1mhz = -1
  let aol_1mhz_db = -1000
  let buffer_pole_hz = -1
  meas ac gbw_hz when aol_db = 0 fall = last
  meas ac buffer_gain_1mhz find buffer_ratio at = 1e6
  meas ac aol_1mhz_db find aol_db at = 1e6
  let buffer_corner_db = db(buffer_gain_1mhz) - 3
  meas ac buffer_pole_hz when buffer_db = buffer_corner_db fall = 1
  let gbw_mhz = gbw_hz / 1e6
  let buffer_pole_mhz = buffer_pole_hz / 1e6
  set gbw_text = "$&gbw_mhz"
  set aol_text = "$&aol_1mhz_db"
  set buffer_gain_text = "$&buffer_gain_1mhz"
  set buffer_pole_text = "$&buffer_pole_mhz"
  if gbw_hz < 0 | buffer_gain_1mhz < 0 | aol_1mhz_db < -999 | buffer_pole_hz < 0
    set failed = 1
    echo "open-loop measurement failed in mode $mode"
  end

  * current injection
  alter @vprobe[acmag] = 0
  alter @iprobe[acmag] = 1
  ac dec 40 1k 10g
  let ia = -i(vprobe)
  let ifb = 1 - ia
  let ti = ifb / ia

  * combine the two injections
  let tv = {$vplot}.tv
  let loop = (tv * ti - 1) / (tv + ti + 2)
  let loop_db = db(loop)
  let loop_phase = 180 / pi * cph(loop)
  let loop_hz = -1
  let loop_phase_deg = 1000
  meas ac loop_hz when loop_db = 0 fall = last
  meas ac loop_phase_deg find loop_phase at = loop_hz
  if loop_hz < 0 | loop_phase_deg > 999
    set failed = 1
    echo "loop measurement failed in mode $mode"
  else
    let pm = 180 + loop_phase_deg
    let loop_mhz = loop_hz / 1e6
    if $mode = 0
      echo "pm_record_deg = $&pm"
      echo "loop_mhz = $&loop_mhz"
      echo "gbw_mhz = $gbw_text"
      echo "aol_1mhz_db = $aol_text"
      echo "buffer_gain = $buffer_gain_text"
      echo "buffer_pole_mhz = $buffer_pole_text"
    else
      echo "pm_reset_deg = $&pm"
      echo "loop_reset_mhz = $&loop_mhz"
    end
    if pm < $worst_pm
      set worst_pm = $&pm
    end
  end
end

* report the worse mode, or fail the run
if $failed = 0
  echo "pm_deg = $worst_pm"
else
  quit 1
end
.endc
.end
