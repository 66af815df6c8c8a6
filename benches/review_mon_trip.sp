review_mon_trip: monitor trip at code 1000 at 0, 27 and 70 C at one corner (review D3, D4, L1)
* One monitor + limiter copy (benches/iq_copy.spice), its supply held at 1.00 V for 400 us
* (the core and the tap string settle from cold in about 300 us, tt 27 C), then ramped to
* 1.30 V at 2 mV/us. trip is VOUT where DET crosses half of VOUT going up. The corner sets
* process, resistor and PNP models; the deck reruns the transient at 0, 27 and 70 C.
* drift_0_mv and drift_70_mv are the trips at 0 and 70 C less the trip at 27 C.
.include benches/iq_copy.spice
Vsup  vsup 0 PWL(0 0 10u 1.00 400u 1.00 550u 1.30)
Xc    vsup det iq_copy b3=1 b2=0 b1=0 b0=0
.save v(xc.vo) v(det)
.control
option temp=0
tran 20n 550u
let above = v(det) - v(xc.vo) / 2
meas tran m_trip_0 find v(xc.vo) when above=0 rise=1 td=400u
set trip0 = "$&m_trip_0"
option temp=27
tran 20n 550u
let above = v(det) - v(xc.vo) / 2
meas tran m_trip_27 find v(xc.vo) when above=0 rise=1 td=400u
set trip27 = "$&m_trip_27"
option temp=70
tran 20n 550u
let above = v(det) - v(xc.vo) / 2
meas tran m_trip_70 find v(xc.vo) when above=0 rise=1 td=400u
let drift_0_mv = ($trip0 - $trip27) * 1e3
let drift_70_mv = (m_trip_70 - $trip27) * 1e3
echo "trip_0c_v = $trip0"
echo "trip_27c_v = $trip27"
echo "trip_70c_v = $&m_trip_70"
echo "drift_0_mv = $&drift_0_mv"
echo "drift_70_mv = $&drift_70_mv"
.endc
.end
