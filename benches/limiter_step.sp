limiter_step: VIN 0.64 V, code 1000, load stepped 0.2 -> 5 -> 0.2 uA
* The row sets VIN with at.vdd = 0.64; RANGE strapped to the VIN pin through 10 kohm
* (parallel). From cold the limiter takes over; the load steps to 5 uA at 100 us and
* back at 130 us with 100 ns edges. ring_pp_mv: VOUT peak to peak over the last 20 us.
.include benches/fixture_ip.spice
.include benches/code1000.spice
Vsrc   vsrc 0 PWL(0 0 1u {vdd})
Rrange range vinp 10k
Iload  vout 0 PWL(0 0.2u 100u 0.2u 100.1u 5u 130u 5u 130.1u 0.2u)
.save v(vout) v(vinp) v(xvp.det)
.tran 10n 160u
.control
run
meas tran ring_pp pp v(vout) from=140u to=160u
meas tran m_vout_mean_v avg v(vout) from=140u to=160u
let ring_pp_mv = ring_pp * 1e3
echo "ring_pp_mv = $&ring_pp_mv"
echo "vout_mean_v = $&m_vout_mean_v"
.endc
.end
