review_mon_powerup: monitor and limiter powered up from VOUT = 0 at 25 mV/us, code 1000 (review E3)
* One monitor + limiter copy (benches/iq_copy.spice) whose supply rises from 0 to 1.30 V
* at 25 mV/us (52 us), fed through 1 kohm with 100 pF. det_pre_max_v is the highest DET
* while VOUT is below 0.95 V (below every corner's code-1000 trip); trip_ramp_v is VOUT
* where DET first crosses half of VOUT after 20 us; ilim_pre_max_ua the limiter's largest
* current before that.
.include benches/iq_copy.spice
Vsup  vsup 0 PWL(0 0 52u 1.30 80u 1.30)
Xc    vsup det iq_copy b3=1 b2=0 b1=0 b0=0
.save v(xc.vo) v(det) i(v.xc.vlim)
.tran 20n 80u
.control
run
meas tran t095 when v(xc.vo)=0.95 rise=1
meas tran det_pre_max_v max v(det) from=0 to=t095
let above = v(det) - v(xc.vo) / 2
meas tran trip_ramp_v find v(xc.vo) when above=0 rise=1 td=20u
meas tran t_trip when above=0 rise=1 td=20u
meas tran ilim_pre_max max i(v.xc.vlim) from=0 to=t095
let ilim_pre_max_ua = ilim_pre_max * 1e6
echo "det_pre_max_v = $&det_pre_max_v"
echo "trip_ramp_v = $&trip_ramp_v"
echo "ilim_pre_max_ua = $&ilim_pre_max_ua"
.endc
.end
