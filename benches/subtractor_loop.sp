subtractor loop gain with a Tian probe at the OTA's negative input
.include cells/saimp_subtractor.spice

* supplies and levels
VDDS vdds 0 {vdd}
VDDB vddb 0 {vdd}
VREF vref 0 0.5
VCM vcm 0 {vdd/2}

* reference sinks
IBS ibs 0 20u
IBB ibb 0 20u

* hold the reset switches weakly on
* The switch charge sets AP and AN after a real reset, but an operating point only sees
* leakage and gmin, so a 1 nA replica keeps both switches at tens of MOhm in every corner.
IZERO 0 zero 1n
XMZR zero zero vref 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* select and driver impedance
XRP vcm sp 0 sky130_fd_pr__res_high_po w=1.41 l=1
XRN vcm sn 0 sky130_fd_pr__res_high_po w=1.41 l=1

* subtractor, opened at AN for the probe
XOTA vdds 0 ap inn out ibs saimp_fcota
XNET sp sn vref out ap an zero 0 saimp_diffnet
Vprobe inn an dc 0 ac 0
Iprobe 0 an dc 0 ac 0

* buffer and ADC
XBUF out bout ibb vddb 0 saimp_buffer
CADC bout 0 5p

* buffer at the highest input
VHI inhi 0 0.6
IBH ibh 0 20u
XBUFHI inhi bouthi ibh vddh 0 saimp_buffer
VDDH vddh 0 {vdd}
CADCHI bouthi 0 5p

.control
save v(vdds) v(vref) v(out) v(ap) v(an) v(inn) v(bout) v(bouthi) i(vprobe) i(vdds) i(vddb)
+ v(xota.tail) v(xota.foldl) v(xota.foldr) v(xota.mirror) v(xota.topl) v(xota.topr)

* operating point
op
let vsup = v(vdds)
let ap_offset = (v(ap) - 0.5) * 1000
let an_offset = (v(an) - v(out)) * 1000
let tail_vsd = vsup - v(xota.tail)
let top_vsd = vsup - v(xota.topr)
let buffer_vsd = vsup - v(bout)
let buffer_vsd_high = vsup - v(bouthi)
let idd = (-i(vdds) - i(vddb)) * 1000
let idd_sub = -i(vdds) * 1000
let idd_buf = -i(vddb) * 1000
echo "vout_dc_v = $&v(out)"
echo "ap_offset_mv = $&ap_offset"
echo "an_offset_mv = $&an_offset"
echo "tail_vsd_v = $&tail_vsd"
echo "fold_v = $&v(xota.foldr)"
echo "mirror_v = $&v(xota.mirror)"
echo "top_vsd_v = $&top_vsd"
echo "buffer_out_dc_v = $&v(bout)"
echo "buffer_source_vsd_v = $&buffer_vsd"
echo "buffer_source_vsd_high_v = $&buffer_vsd_high"
echo "idd_sub_ma = $&idd_sub"
echo "idd_buf_ma = $&idd_buf"
echo "idd_ma = $&idd"

* voltage injection
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 40 1k 10g
let tv = -v(an) / v(inn)
let aol = v(out) / (v(ap) - v(inn))
let aol_db = db(aol)
let buffer_ratio = mag(v(bout) / v(out))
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
