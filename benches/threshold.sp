threshold: monitor trip point at code 1000, before trim (mismatch samples at tt)
* One monitor + limiter copy (benches/iq_copy.spice) whose supply ramps from 1.00 V to
* 1.30 V at 2 mV/us after settling at 1.00 V. trip_v is VOUT where DET crosses half
* of VOUT going up. signoff runs it once per fixed-seed mismatch sample.
.include benches/iq_copy.spice
Vsup  vsup 0 PWL(0 0 10u 1.00 50u 1.00 200u 1.30)
Xc    vsup det iq_copy b3=1 b2=0 b1=0 b0=0
.save v(xc.vo) v(det)
.tran 20n 200u
.control
run
let half = v(xc.vo) / 2
let above = v(det) - half
meas tran m_trip_v find v(xc.vo) when above=0 rise=1 td=50u
echo "trip_v = $&m_trip_v"
.endc
.end
