review_mon_codes: static trip of the monitor and limiter at every code, 27 C, one corner
* Sixteen monitor + limiter copies (benches/iq_copy.spice), one a code, each fed through
* 1 kohm from a supply swept in DC from 0.80 to 1.40 V in 0.5 mV steps at 27 C (the trim
* temperature, whatever the corner's). A trip is the monitor's VOUT where DET crosses half
* of VOUT going up: the static trip of each code, with no search dynamics (the trim search
* of tools/trim.py reads step means while the loop still moves). Printed: trip_CODE_v for
* each code and step_CODE_mv, the trip at CODE less the trip at the code below it.
* Not a row: the datasheet's TRIM rule and vp_monitor's trim comment (review D3, E3).
.include benches/iq_copy.spice
Vsup  vsup 0 1.0
X0000 vsup d0000 iq_copy b3=0 b2=0 b1=0 b0=0
X0001 vsup d0001 iq_copy b3=0 b2=0 b1=0 b0=1
X0010 vsup d0010 iq_copy b3=0 b2=0 b1=1 b0=0
X0011 vsup d0011 iq_copy b3=0 b2=0 b1=1 b0=1
X0100 vsup d0100 iq_copy b3=0 b2=1 b1=0 b0=0
X0101 vsup d0101 iq_copy b3=0 b2=1 b1=0 b0=1
X0110 vsup d0110 iq_copy b3=0 b2=1 b1=1 b0=0
X0111 vsup d0111 iq_copy b3=0 b2=1 b1=1 b0=1
X1000 vsup d1000 iq_copy b3=1 b2=0 b1=0 b0=0
X1001 vsup d1001 iq_copy b3=1 b2=0 b1=0 b0=1
X1010 vsup d1010 iq_copy b3=1 b2=0 b1=1 b0=0
X1011 vsup d1011 iq_copy b3=1 b2=0 b1=1 b0=1
X1100 vsup d1100 iq_copy b3=1 b2=1 b1=0 b0=0
X1101 vsup d1101 iq_copy b3=1 b2=1 b1=0 b0=1
X1110 vsup d1110 iq_copy b3=1 b2=1 b1=1 b0=0
X1111 vsup d1111 iq_copy b3=1 b2=1 b1=1 b0=1
.control
option temp=27
dc Vsup 0.80 1.40 0.5m
let a0000 = v(d0000) - v(x0000.vo) / 2
meas dc t0000 find v(x0000.vo) when a0000=0 rise=1
echo "trip_0000_v = $&t0000"
let a0001 = v(d0001) - v(x0001.vo) / 2
meas dc t0001 find v(x0001.vo) when a0001=0 rise=1
echo "trip_0001_v = $&t0001"
let a0010 = v(d0010) - v(x0010.vo) / 2
meas dc t0010 find v(x0010.vo) when a0010=0 rise=1
echo "trip_0010_v = $&t0010"
let a0011 = v(d0011) - v(x0011.vo) / 2
meas dc t0011 find v(x0011.vo) when a0011=0 rise=1
echo "trip_0011_v = $&t0011"
let a0100 = v(d0100) - v(x0100.vo) / 2
meas dc t0100 find v(x0100.vo) when a0100=0 rise=1
echo "trip_0100_v = $&t0100"
let a0101 = v(d0101) - v(x0101.vo) / 2
meas dc t0101 find v(x0101.vo) when a0101=0 rise=1
echo "trip_0101_v = $&t0101"
let a0110 = v(d0110) - v(x0110.vo) / 2
meas dc t0110 find v(x0110.vo) when a0110=0 rise=1
echo "trip_0110_v = $&t0110"
let a0111 = v(d0111) - v(x0111.vo) / 2
meas dc t0111 find v(x0111.vo) when a0111=0 rise=1
echo "trip_0111_v = $&t0111"
let a1000 = v(d1000) - v(x1000.vo) / 2
meas dc t1000 find v(x1000.vo) when a1000=0 rise=1
echo "trip_1000_v = $&t1000"
let a1001 = v(d1001) - v(x1001.vo) / 2
meas dc t1001 find v(x1001.vo) when a1001=0 rise=1
echo "trip_1001_v = $&t1001"
let a1010 = v(d1010) - v(x1010.vo) / 2
meas dc t1010 find v(x1010.vo) when a1010=0 rise=1
echo "trip_1010_v = $&t1010"
let a1011 = v(d1011) - v(x1011.vo) / 2
meas dc t1011 find v(x1011.vo) when a1011=0 rise=1
echo "trip_1011_v = $&t1011"
let a1100 = v(d1100) - v(x1100.vo) / 2
meas dc t1100 find v(x1100.vo) when a1100=0 rise=1
echo "trip_1100_v = $&t1100"
let a1101 = v(d1101) - v(x1101.vo) / 2
meas dc t1101 find v(x1101.vo) when a1101=0 rise=1
echo "trip_1101_v = $&t1101"
let a1110 = v(d1110) - v(x1110.vo) / 2
meas dc t1110 find v(x1110.vo) when a1110=0 rise=1
echo "trip_1110_v = $&t1110"
let a1111 = v(d1111) - v(x1111.vo) / 2
meas dc t1111 find v(x1111.vo) when a1111=0 rise=1
echo "trip_1111_v = $&t1111"
let s0001 = (t0001 - t0000) * 1e3
echo "step_0001_mv = $&s0001"
let s0010 = (t0010 - t0001) * 1e3
echo "step_0010_mv = $&s0010"
let s0011 = (t0011 - t0010) * 1e3
echo "step_0011_mv = $&s0011"
let s0100 = (t0100 - t0011) * 1e3
echo "step_0100_mv = $&s0100"
let s0101 = (t0101 - t0100) * 1e3
echo "step_0101_mv = $&s0101"
let s0110 = (t0110 - t0101) * 1e3
echo "step_0110_mv = $&s0110"
let s0111 = (t0111 - t0110) * 1e3
echo "step_0111_mv = $&s0111"
let s1000 = (t1000 - t0111) * 1e3
echo "step_1000_mv = $&s1000"
let s1001 = (t1001 - t1000) * 1e3
echo "step_1001_mv = $&s1001"
let s1010 = (t1010 - t1001) * 1e3
echo "step_1010_mv = $&s1010"
let s1011 = (t1011 - t1010) * 1e3
echo "step_1011_mv = $&s1011"
let s1100 = (t1100 - t1011) * 1e3
echo "step_1100_mv = $&s1100"
let s1101 = (t1101 - t1100) * 1e3
echo "step_1101_mv = $&s1101"
let s1110 = (t1110 - t1101) * 1e3
echo "step_1110_mv = $&s1110"
let s1111 = (t1111 - t1110) * 1e3
echo "step_1111_mv = $&s1111"
.endc
.end
