stress: largest voltage across any two terminals of any MOS device, 0.64 V start-ups, code 1111
* VIN 0.64 V (the row's at.vdd), top code 1111 (the highest threshold, VOUT up to 1.25 V),
* 0.2 uA: the highest node voltages the IP makes, aux stage at about VOUT + VIN. Two
* start-ups from cold in one deck (one mismatch sample across both, signoff's alterparam
* and reset): first with RANGE strapped to the VIN pin (parallel), then with RANGE strapped
* to GND (series: a cold start in a strong field while the tag's logic is asleep, review
* D9). Each run's node voltages, resampled every 10 ns (linearize), go to stress_par.dat
* and stress_ser.dat, and tools/stress.py (post) takes every sg13_lv device's largest
* terminal-pair voltage over both whole runs. The 1.5 V rating is the project's own row
* device_stress. Also printed: each run's VOUT peak and settled mean and the series run's
* peak VIN-pin current.
.include benches/fixture_ip.spice
Vsrc   vsrc 0 PWL(0 0 1u {vdd})
.param rpar = 10k
.param rser = 1e12
Rrpar  range vinp {rpar}
Rrser  range 0 {rser}
.param iload = 0.2u
.include benches/load.spice
Rtrim3 trim3 vout 10k
Rtrim2 trim2 vout 10k
Rtrim1 trim1 vout 10k
Rtrim0 trim0 vout 10k
.tran 10n 80u
.control
set wr_singlescale
set wr_vecnames
run
meas tran par_vout_peak_v max v(vout)
meas tran par_vout_v avg v(vout) from=70u to=80u
echo "par_vout_peak_v = $&par_vout_peak_v"
echo "par_vout_v = $&par_vout_v"
linearize
wrdata stress_par.dat all
alterparam rpar = 1e12
alterparam rser = 10k
reset
run
meas tran ser_vout_peak_v max v(vout)
meas tran ser_vout_v avg v(vout) from=70u to=80u
let iin_ua = (v(vsrc) - v(vinp)) / 1k * 1e6
meas tran ser_iin_peak_ua max iin_ua
meas tran ser_iin_ua avg iin_ua from=70u to=80u
echo "ser_vout_peak_v = $&ser_vout_peak_v"
echo "ser_vout_v = $&ser_vout_v"
echo "ser_iin_peak_ua = $&ser_iin_peak_ua"
echo "ser_iin_ua = $&ser_iin_ua"
linearize
wrdata stress_ser.dat all
.endc
.end
