stress_series: cold start at 0.64 V with RANGE still at series: stress, VOUT peak, VIN current
* The tag's logic is asleep at a cold start, so RANGE is 0 whatever VIN is (review D9): the
* IP from cold at VIN 0.64 V with RANGE strapped to GND through 10 kohm (series), code 1111,
* 0.2 uA (benches/stress_ip.spice). Every node, resampled every 10 ns (linearize), goes to
* stress.dat, and tools/stress.py (post) takes every sg13_lv device's largest terminal-pair
* voltage over the whole run (the project's row device_stress_series, rating 1.5 V). Also
* printed: VOUT's peak and settled mean, and the VIN-pin current's peak and settled mean.
.include benches/stress_ip.spice
Rrange range 0 10k
.tran 10n 50u
.control
set wr_singlescale
set wr_vecnames
run
meas tran vout_peak_v max v(vout)
meas tran vout_v avg v(vout) from=40u to=50u
let iin_ua = (v(vsrc) - v(vinp)) / 1k * 1e6
meas tran iin_peak_ua max iin_ua
meas tran iin_ua avg iin_ua from=40u to=50u
echo "vout_peak_v = $&vout_peak_v"
echo "vout_v = $&vout_v"
echo "iin_peak_ua = $&iin_peak_ua"
echo "iin_ua = $&iin_ua"
linearize
wrdata stress.dat all
.endc
.end
