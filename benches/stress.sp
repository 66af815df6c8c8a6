stress: largest voltage across any two terminals of any MOS device, 0.64 V start-up in parallel
* The IP from cold at VIN 0.64 V with RANGE strapped to the VIN pin through 10 kohm
* (parallel), code 1111, 0.2 uA (benches/stress_ip.spice): the highest node voltages the IP
* makes in use, aux stage at about VOUT + VIN, and the start-up's overshoot (review D6).
* Every node, resampled every 10 ns (linearize), goes to stress.dat, and tools/stress.py
* (post) takes every sg13_lv device's largest terminal-pair voltage over the whole run. The
* 1.5 V rating is the project's own row device_stress. Also printed: VOUT's peak and its
* settled mean.
.include benches/stress_ip.spice
Rrange range vinp 10k
.tran 10n 50u
.control
set wr_singlescale
set wr_vecnames
run
meas tran vout_peak_v max v(vout)
meas tran vout_v avg v(vout) from=40u to=50u
echo "vout_peak_v = $&vout_peak_v"
echo "vout_v = $&vout_v"
linearize
wrdata stress.dat all
.endc
.end
