saimp subtractor loop gain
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

* front end leaves as saimp_afe wires them, the subtractor opened at its OTA's INN
Xbias vdd 0 ib_drv ib_sub ib_buf saimp_bias
Xdrv vdd 0 inp ant vout ib_drv saimp_driver
Xfb vout ant trim0 trim1 trim2 trim3 trim4 vdd 0 saimp_feedback
Xsel vout ant vcm sel sp sn vdd 0 saimp_select
XOTA vdd 0 ap inn sub_out ib_sub saimp_fcota
XNET sp sn vref sub_out ap an zero 0 saimp_diffnet
Xbuf sub_out out ib_buf vdd 0 saimp_buffer
Cw_vout vout 0 60f
Cw_ant ant 0 80f
Cw_sp sp 0 25f
Cw_sn sn 0 25f
Cw_sub sub_out 0 20f
Cw_out out 0 40f
Cw_vin inp 0 30f
Cw_drv ib_drv 0 30f
Cw_sub_ib ib_sub 0 30f
Cw_buf_ib ib_buf 0 30f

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

* operating point
op
let vsup = v(vdd)
let ap_offset = (v(ap) - 0.5) * 1000
let an_offset = (v(an) - v(sub_out)) * 1000
let tail_vsd = vsup - v(xota.tail)
let top_vsd = vsup - v(xota.topr)
let buffer_vsd = vsup - v(out)
let buffer_vsd_high = vsup - v(out_high)
echo "vout_dc_v = $&v(sub_out)"
echo "ap_offset_mv = $&ap_offset"
echo "an_offset_mv = $&an_offset"
echo "tail_vsd_v = $&tail_vsd"
echo "fold_v = $&v(xota.foldr)"
echo "mirror_v = $&v(xota.mirror)"
echo "top_vsd_v = $&top_vsd"
echo "buffer_out_dc_v = $&v(out)"
echo "buffer_source_vsd_v = $&buffer_vsd"
echo "buffer_source_vsd_high_v = $&buffer_vsd_high"

* voltage injection
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 40 1k 10g
let tv = -v(an) / v(inn)
let aol = v(sub_out) / (v(ap) - v(inn))
let aol_db = db(aol)
let buffer_ratio = mag(v(out) / v(sub_out))
let buffer_db = db(buffer_ratio)
meas ac gbw_hz when aol_db = 0 fall = last
meas ac buffer_gain_1mhz find buffer_ratio at = 1e6
meas ac aol_1mhz_db find aol_db at = 1e6
let buffer_corner_db = db(buffer_gain_1mhz) - 3
meas ac buffer_pole_hz when buffer_db = buffer_corner_db fall = 1
let gbw_mhz = gbw_hz / 1e6
let buffer_pole_mhz = buffer_pole_hz / 1e6

* current injection
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 1k 10g
let ia = -i(vprobe)
let ifb = 1 - ia
let ti = ifb / ia

* combine the two injections
let tv = ac1.tv
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac loop_hz when loop_db = 0 fall = last
meas ac loop_phase_deg find loop_phase at = loop_hz
meas ac loop_1mhz_db find loop_db at = 1e6
let pm = 180 + loop_phase_deg
let loop_mhz = loop_hz / 1e6
echo "pm_deg = $&pm"
echo "loop_mhz = $&loop_mhz"
echo "gbw_mhz = $&ac1.gbw_mhz"
echo "buffer_gain = $&ac1.buffer_gain_1mhz"
echo "buffer_pole_mhz = $&ac1.buffer_pole_mhz"
.endc
.end
