stress: largest voltage across any two terminals of any MOS device, top code 1111
* VIN 0.64 V (the row's at.vdd), RANGE strapped to the VIN pin (parallel), code 1111 (the
* highest threshold, VOUT up to 1.25 V) and 0.2 uA: the highest node voltages the IP
* makes in use, aux stage at about VOUT + VIN. From cold; the node voltages of the last
* 8 us go to stress.dat and tools/stress.py (post) takes every sg13_lv device's largest
* terminal-pair voltage. The 1.5 V rating is the project's own row device_stress.
.include benches/fixture_ip.spice
Vsrc   vsrc 0 PWL(0 0 1u {vdd})
Rrange range vinp 10k
.param iload = 0.2u
.include benches/load.spice
Rtrim3 trim3 vout 10k
Rtrim2 trim2 vout 10k
Rtrim1 trim1 vout 10k
Rtrim0 trim0 vout 10k
.tran 10n 120u 112u
.control
set wr_singlescale
set wr_vecnames
run
wrdata stress.dat all
meas tran m_vout_v avg v(vout) from=112u to=120u
echo "vout_v = $&m_vout_v"
.endc
.end
