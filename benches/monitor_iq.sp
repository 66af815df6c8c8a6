monitor_iq: monitor and limiter quiescent current at VOUT 1.00 V, codes 1000 and 1111
* Two copies of the monitor and limiter (benches/iq_copy.spice), one at code 1000 (the
* design centre, an untrimmed part's code) and one at code 1111 (the top code), each
* held at 1.00 V by a source behind 1 kohm with the 100 pF storage capacitor; the source
* rises in 10 us. Zero-volt meters read the monitor's and the shunt's shares apart.
* The row sets 70 C. The current is the mean over 250-300 us, after the nanoamp nodes
* have settled: a transient, not an operating point.
.include benches/iq_copy.spice
Vsup   vsup 0 PWL(0 0 10u 1.00)
Xc1000 vsup det1000 iq_copy b3=1 b2=0 b1=0 b0=0
Xc1111 vsup det1111 iq_copy b3=1 b2=1 b1=1 b0=1
.save i(v.xc1000.vmon) i(v.xc1000.vlim) i(v.xc1111.vmon) i(v.xc1111.vlim)
.tran 20n 300u
.control
run
meas tran imon1000 avg i(v.xc1000.vmon) from=250u to=300u
meas tran ilim1000 avg i(v.xc1000.vlim) from=250u to=300u
meas tran imon1111 avg i(v.xc1111.vmon) from=250u to=300u
meas tran ilim1111 avg i(v.xc1111.vlim) from=250u to=300u
let iq1000 = (imon1000 + ilim1000) * 1e9
let iq1111 = (imon1111 + ilim1111) * 1e9
let iq_na = iq1111
if iq1000 > iq1111
  let iq_na = iq1000
end
let mon1000 = imon1000 * 1e9
let shunt1000 = ilim1000 * 1e9
let mon1111 = imon1111 * 1e9
let shunt1111 = ilim1111 * 1e9
echo "iq_na = $&iq_na"
echo "iq_code1000_na = $&iq1000"
echo "iq_code1111_na = $&iq1111"
echo "monitor_code1000_na = $&mon1000"
echo "shunt_code1000_na = $&shunt1000"
echo "monitor_code1111_na = $&mon1111"
echo "shunt_code1111_na = $&shunt1111"
.endc
.end
