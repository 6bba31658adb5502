saimp subtractor and buffer linear range

.include cells/saimp_subtractor.spice

* supply and bench levels
VDD vdd 0 {vdd}
VCMS vcm 0 {vdd/2}
VREFS vref_src 0 0.5
RREF vref_src vref 50

* references, the driver's sunk from the supply
Xbias vdd 0 vdd ib_sub ib_buf saimp_bias

* subtractor, follower and ADC as in saimp_afe
Xsub sp vcm vref sub_out ib_sub vdd 0 zero saimp_subtractor
Xbuf sub_out out ib_buf vdd 0 saimp_buffer
Cw_sp sp 0 25f
Cw_sub sub_out 0 20f
Cw_out out 0 40f
CADC out 0 5p

* ZERO released at 2 us, then SP ramps from VCM by ramp_v over 50 us, 20 mV/us
.param direction=1
.param ramp_v=1
VZERO zero 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
VSP sp_src 0 pwl(0 {vdd/2} 4u {vdd/2} 54u {vdd/2 + direction*ramp_v})
RSP sp_src sp 50

.control
set num_threads=1
option reltol=1e-5

* OUT rising
alterparam direction=1
reset
tran 5n 54u 0 5n
* the small offset keeps the gain finite before the ramp starts
let gain = deriv(v(out)) / (deriv(v(sp)) + 1e-3)
meas tran out_rest avg v(out) from=3.5u to=3.95u
meas tran gain_rest avg gain from=4.2u to=5u
let gain_low = 0.99 * gain_rest
meas tran t_up when gain=gain_low cross=1 from=5u
meas tran out_up find v(out) at=t_up
let excursion_up = 1000 * (out_up - out_rest)
echo "out_rest_v = $&out_rest"
echo "gain_rest = $&gain_rest"
echo "excursion_up_mv = $&excursion_up"

* OUT falling
alterparam direction=-1
reset
tran 5n 54u 0 5n
let gain = deriv(v(out)) / (deriv(v(sp)) + 1e-3)
meas tran out_rest_down avg v(out) from=3.5u to=3.95u
meas tran gain_rest_down avg gain from=4.2u to=5u
let gain_low = 0.99 * gain_rest_down
meas tran t_down when gain=gain_low cross=1 from=5u
meas tran out_down find v(out) at=t_down
let excursion_down = 1000 * (out_down - out_rest_down)
echo "gain_rest_down = $&gain_rest_down"
echo "excursion_down_mv = $&excursion_down"
.endc
.end
