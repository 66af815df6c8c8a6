parallel_load: parallel range, VIN 0.50 V, VOUT against load current, settled VOUT
* For the datasheet's load curve (`make sweeps`, sweeps/sweeps.toml), not a row of the
* specification. VIN set with --at vdd=0.50 (the source rises from 0 in 1 us); RANGE
* strapped to the VIN pin through 10 kohm (parallel); code 1000; load set with
* --at iload=... (benches/load.spice). Settled start as low_range's (benches/settled.spice),
* two chains of two: VOUT starts at 1.00 V, near the rail and above the level shifter's
* VOUT-good point, so parallel is selected at once (as in high_range).
* vout_v is the mean over 70-80 us; dvdt_mv_us says which way VOUT still moves (from the
* mean over 50-60 us to 70-80 us).
.include benches/fixture_ip.spice
.include benches/code1000.spice
Vsrc   vsrc 0 PWL(0 0 1u {vdd})
Rrange range vinp 10k
.param iload = 5u
.include benches/load.spice
.save v(vout) v(vinp) v(vsrc)
.param vset = 1.00
.param nch = 2
.include benches/settled.spice
.tran 10n 80u
.control
run
meas tran m_vout_v avg v(vout) from=70u to=80u
meas tran m_vout_early_v avg v(vout) from=50u to=60u
let dvdt = (m_vout_v - m_vout_early_v) / 20 * 1e3
meas tran m_vin_pin_v avg v(vinp) from=70u to=80u
let iin = (v(vsrc) - v(vinp)) / 1k
meas tran m_iin avg iin from=70u to=80u
let iin_ua = m_iin * 1e6
echo "vout_v = $&m_vout_v"
echo "dvdt_mv_us = $&dvdt"
echo "vin_pin_v = $&m_vin_pin_v"
echo "iin_ua = $&iin_ua"
.endc
.end
