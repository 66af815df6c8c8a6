review_mon_trip: monitor trip at codes 0000, 1000 and 1111 at 0, 27 and 70 C at one corner (review D3, D4, L1, E3)
* Three monitor + limiter copies (benches/iq_copy.spice), each fed through 1 kohm with
* 100 pF from a supply held at 0.90 V for 60 us (the reference and the chain settle in
* about 20 us from cold) and then ramped to 1.30 V at 2 mV/us. A trip is VOUT where DET
* crosses half of VOUT going up. The corner sets process, resistor and PNP models; the
* deck reruns the transient at 0, 27 and 70 C. drift_0_mv and drift_70_mv are code 1000's
* trips at 0 and 70 C less its trip at 27 C; step_27c_mv is (1111 - 0000) / 15 at 27 C.
.include benches/iq_copy.spice
Vsup  vsup 0 PWL(0 0 10u 0.90 60u 0.90 260u 1.30)
X0    vsup d0 iq_copy b3=0 b2=0 b1=0 b0=0
X8    vsup d8 iq_copy b3=1 b2=0 b1=0 b0=0
XF    vsup df iq_copy b3=1 b2=1 b1=1 b0=1
.save v(x0.vo) v(d0) v(x8.vo) v(d8) v(xf.vo) v(df)
.control
option temp=0
tran 20n 260u
let a8 = v(d8) - v(x8.vo) / 2
meas tran m8_0 find v(x8.vo) when a8=0 rise=1 td=60u
set trip0 = "$&m8_0"
option temp=70
tran 20n 260u
let a8 = v(d8) - v(x8.vo) / 2
meas tran m8_70 find v(x8.vo) when a8=0 rise=1 td=60u
set trip70 = "$&m8_70"
option temp=27
tran 20n 260u
let a8 = v(d8) - v(x8.vo) / 2
let a0 = v(d0) - v(x0.vo) / 2
let af = v(df) - v(xf.vo) / 2
meas tran m8_27 find v(x8.vo) when a8=0 rise=1 td=60u
meas tran m0_27 find v(x0.vo) when a0=0 rise=1 td=60u
meas tran mf_27 find v(xf.vo) when af=0 rise=1 td=60u
let drift_0_mv = ($trip0 - m8_27) * 1e3
let drift_70_mv = ($trip70 - m8_27) * 1e3
let step_27c_mv = (mf_27 - m0_27) / 15 * 1e3
echo "trip_0c_v = $trip0"
echo "trip_27c_v = $&m8_27"
echo "trip_70c_v = $trip70"
echo "drift_0_mv = $&drift_0_mv"
echo "drift_70_mv = $&drift_70_mv"
echo "trip0000_27c_v = $&m0_27"
echo "trip1111_27c_v = $&mf_27"
echo "step_27c_mv = $&step_27c_mv"
.endc
.end
