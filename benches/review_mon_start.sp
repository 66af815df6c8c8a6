review_mon_start: the monitor's bias core starts from VOUT = 0 (review D3: start-up shown)
* One monitor + limiter copy (benches/iq_copy.spice), code 1000, its supply ramped from 0
* to 1.05 V in 200 us (about a slow cold start at 0.26 V) and held to 500 us. Prints the
* voltage across R1 (Vt ln 4 when the core runs: 36 mV at 27 C), the core's PMOS gate
* line, the selected tap TS, the largest DET while VOUT is below 1.00 V (a false trip
* would show here) and DET at the end (1.05 V is below the trip: DET low).
.include benches/iq_copy.spice
Vsup  vsup 0 PWL(0 0 200u 1.05 500u 1.05)
Xc    vsup det iq_copy b3=1 b2=0 b1=0 b0=0
.save v(xc.vo) v(det) v(xc.xmon.a2) v(xc.xmon.e2) v(xc.xmon.ts) v(xc.xmon.pb)
.tran 50n 500u
.control
run
let vr1 = v(xc.xmon.a2) - v(xc.xmon.e2)
meas tran m_vr1 avg vr1 from=450u to=500u
meas tran m_ts avg v(xc.xmon.ts) from=450u to=500u
meas tran m_t1v when v(xc.vo)=1.0 rise=1
meas tran m_detmax max v(det) from=0 to=m_t1v
meas tran m_detend avg v(det) from=450u to=500u
meas tran m_r1_100 find vr1 at=100u
let vr1_mv = m_vr1 * 1e3
let vr1_100us_mv = m_r1_100 * 1e3
echo "vr1_mv = $&vr1_mv"
echo "vr1_at_100us_mv = $&vr1_100us_mv"
echo "ts_v = $&m_ts"
echo "det_max_below_1v0_v = $&m_detmax"
echo "det_end_v = $&m_detend"
.endc
.end
