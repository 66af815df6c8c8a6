review_cold064: cold start at VIN 0.64 V with RANGE strapped to GND (review D9)
* The tag's logic is asleep at cold start, so RANGE is 0 whatever VIN is: the IP starts in
* series at the top of the window. Whole IP from all nodes at 0 V, VIN from the
* open-circuit source (at.vdd = 0.64) through 1 kohm, RANGE to GND through 10 kohm,
* 0.2 uA load, code 1000, 150 us. Prints VOUT's peak, the VIN-pin current (peak and mean
* over 130-150 us, through the 1 kohm) and the mean VOUT over 130-150 us. Not a row.
.include benches/fixture_ip.spice
.include benches/code1000.spice
Vsrc   vsrc 0 PWL(0 0 1u {vdd})
Rrange range 0 10k
Iload  vout 0 0.2u
.save v(vout) v(vsrc) v(vinp)
.tran 10n 150u
.control
run
let iin = (v(vsrc) - v(vinp)) / 1k
meas tran m_vout_peak max v(vout) from=0 to=150u
meas tran m_iin_peak max iin from=0 to=150u
meas tran m_iin_settled avg iin from=130u to=150u
meas tran m_vout_settled avg v(vout) from=130u to=150u
let vout_peak_v = m_vout_peak
let iin_peak_ua = m_iin_peak * 1e6
let iin_settled_ua = m_iin_settled * 1e6
let vout_settled_v = m_vout_settled
echo "vout_peak_v = $&vout_peak_v"
echo "iin_peak_ua = $&iin_peak_ua"
echo "iin_settled_ua = $&iin_settled_ua"
echo "vout_settled_v = $&vout_settled_v"
.endc
.end
