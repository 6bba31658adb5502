saimp select and trim switch on-resistance

* supply and sweep level
VDD vdd 0 {vdd}
VCM vcm 0 {vdd/2}
VOFF vset vcm 0

* select in pass A and in pass B, 10 mV across every on gate
XSELA vset vset vset 0 spa sna vdd 0 saimp_select
VAP spa vset 0.01
VAN sna vset 0.01
XSELB vset vset vset vdd spb snb vdd 0 saimp_select
VBP spb vset 0.01
VBN snb vset 0.01

* feedback at code 0 and at each single bit, OUT driven, ANT held by a sense source
VF0 f0 vset dc 0 ac 1
VA0 a0 vset 0
XF0 f0 a0 0 0 0 0 0 vdd 0 saimp_feedback
VF1 f1 vset dc 0 ac 1
VA1 a1 vset 0
XF1 f1 a1 vdd 0 0 0 0 vdd 0 saimp_feedback
VF2 f2 vset dc 0 ac 1
VA2 a2 vset 0
XF2 f2 a2 0 vdd 0 0 0 vdd 0 saimp_feedback
VF4 f4 vset dc 0 ac 1
VA4 a4 vset 0
XF4 f4 a4 0 0 vdd 0 0 vdd 0 saimp_feedback
VF8 f8 vset dc 0 ac 1
VA8 a8 vset 0
XF8 f8 a8 0 0 0 vdd 0 vdd 0 saimp_feedback
VF16 f16 vset dc 0 ac 1
VA16 a16 vset 0
XF16 f16 a16 0 0 0 0 vdd vdd 0 saimp_feedback

* select alone, ANT driven, in each pass
XSCA vset anta vset 0 spca snca vdd 0 saimp_select
VCA anta vset dc 0 ac 1
XSCB vset antb vset vdd spcb sncb vdd 0 saimp_select
VCB antb vset dc 0 ac 1

* feedback at code 0 with 10 mV across each OUT-side switch, from its bottom plate
XFO vset vset 0 0 0 0 0 vdd 0 saimp_feedback
VO0 xfo.bottom0 vset 0.01
VO1 xfo.bottom1 vset 0.01
VO2 xfo.bottom2 vset 0.01
VO3 xfo.bottom3 vset 0.01
VO4 xfo.bottom4 vset 0.01

.control
save i(VCA) i(VCB) i(VAP) i(VAN) i(VBP) i(VBN) i(VO0) i(VO1) i(VO2) i(VO3) i(VO4) i(VA0) i(VA1) i(VA2) i(VA4) i(VA8) i(VA16)

* sweep the select over VCM +-0.15 V
echo "switches: select gates over VCM +-0.15 V"
dc VOFF -0.15 0.15 0.005
let rap = -0.01/i(VAP)
let ran = -0.01/i(VAN)
let rbp = -0.01/i(VBP)
let rbn = -0.01/i(VBN)
let rworst = vecmax(rap)
if vecmax(ran) > rworst
  let rworst = vecmax(ran)
end
if vecmax(rbp) > rworst
  let rworst = vecmax(rbp)
end
if vecmax(rbn) > rworst
  let rworst = vecmax(rbn)
end
let rbest = vecmin(rap)
if vecmin(ran) < rbest
  let rbest = vecmin(ran)
end
if vecmin(rbp) < rbest
  let rbest = vecmin(rbp)
end
if vecmin(rbn) < rbest
  let rbest = vecmin(rbn)
end
let mismatch_a = vecmax(abs(rap - ran)/min(rap, ran))
let mismatch_b = vecmax(abs(rbp - rbn)/min(rbp, rbn))
echo "switches: select Ron from $&rbest to $&rworst Ohm"

* OUT-side trim switches, as one unit's resistance
let rout = vector(5)
let rout[0] = vecmax(-0.01/i(VO0))
let rout[1] = vecmax(-0.01/i(VO1)*2)
let rout[2] = vecmax(-0.01/i(VO2)*4)
let rout[3] = vecmax(-0.01/i(VO3)*8)
let rout[4] = vecmax(-0.01/i(VO4)*16)
let rout_unit = vecmax(rout)
echo "switches: OUT-side trim switches up to $&rout_unit Ohm per unit"
set ron_trim_out = "$&rout_unit"

let mismatch = mismatch_a
if mismatch_b > mismatch
  let mismatch = mismatch_b
end
let mismatch_pct = 100*mismatch
set ron_select = "$&rworst"
set mismatch_select = "$&mismatch_pct"

* read each trim bit from its admittance step at 1 MHz
echo "switches: trim bits at 1 MHz over VCM +-0.15 V"
set ron_trim = 0
set wrc_trim = 0
set ct_low = 1
set ct_high = 0
foreach offset -0.15 -0.125 -0.1 -0.075 -0.05 -0.025 0 0.025 0.05 0.075 0.1 0.125 0.15
  alter VOFF dc = $offset
  ac lin 1 1e6 1e6
  let omega = 2*pi*real(frequency)
  let y0 = i(VA0)
  let rbit = vector(5)
  let xbit = vector(5)
  let rbit[0] = real(1/(i(VA1) - y0))
  let rbit[1] = real(1/(i(VA2) - y0))
  let rbit[2] = real(1/(i(VA4) - y0))
  let rbit[3] = real(1/(i(VA8) - y0))
  let rbit[4] = real(1/(i(VA16) - y0))
  let xbit[0] = imag(1/(i(VA1) - y0))
  let xbit[1] = imag(1/(i(VA2) - y0))
  let xbit[2] = imag(1/(i(VA4) - y0))
  let xbit[3] = imag(1/(i(VA8) - y0))
  let xbit[4] = imag(1/(i(VA16) - y0))
  let weight = 2^vector(5)
  let cbit = -1/(omega*xbit)
  let ron_unit = vecmax(rbit*weight)
  let wrc = vecmax(omega*rbit*cbit)
  let ct_min = vecmin(cbit/weight)
  let ct_max = vecmax(cbit/weight)
  let cf0 = imag(y0)/omega
  let rf = 1/real(y0)
  echo "switches: offset $offset V, code 0 Cf $&cf0 F, Rf $&rf Ohm, unit Ron up to $&ron_unit Ohm, omega Ron Ct up to $&wrc"
  if ron_unit > $ron_trim
    set ron_trim = "$&ron_unit"
  end
  if wrc > $wrc_trim
    set wrc_trim = "$&wrc"
  end
  if ct_min < $ct_low
    set ct_low = "$&ct_min"
  end
  if ct_max > $ct_high
    set ct_high = "$&ct_max"
  end
end
echo "switches: trim unit from $ct_low to $ct_high F"
let wrc_out = 2*pi*1e6*$ron_trim_out*$ct_high
echo "switches: OUT-side omega Ron Ct up to $&wrc_out"
set wrc_out = "$&wrc_out"

* select capacitance at ANT here and at 27 C and 1.8 V
* The reference read resets the circuit, so it comes after every other analysis.
alter VOFF dc = 0
ac lin 1 1e6 1e6
let ca_here = imag(-i(VCA))/(2*pi*1e6)
let cb_here = imag(-i(VCB))/(2*pi*1e6)
set ca_here = "$&ca_here"
set cb_here = "$&cb_here"
alterparam vdd=1.8
reset
option temp=27
ac lin 1 1e6 1e6
let ca_drift = ($ca_here - imag(-i(VCA))/(2*pi*1e6))*1e15
let cb_drift = ($cb_here - imag(-i(VCB))/(2*pi*1e6))*1e15
echo "switches: select at ANT $ca_here F in pass A, $cb_here F in pass B; change from 27 C and 1.8 V $&ca_drift and $&cb_drift fF"
let drift = ca_drift
if abs(cb_drift) > abs(ca_drift)
  let drift = cb_drift
end

echo "ron_select_ohm = $ron_select"
echo "ron_select_mismatch_pct = $mismatch_select"
echo "ron_trim_ohm = $ron_trim"
echo "trim_wrc = $wrc_trim"
echo "ron_trim_out_ohm = $ron_trim_out"
echo "trim_out_wrc = $wrc_out"
echo "select_ant_drift_ff = $&drift"
.endc
.end
