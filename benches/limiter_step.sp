limiter_step: VIN 0.64 V, code 1000, load stepped 0.2 -> 5 -> 0.2 uA
* The row sets VIN with at.vdd = 0.64; RANGE strapped to the VIN pin through 10 kohm
* (parallel). The row is about the loop, not the start-up: VOUT starts at 1.00 V (.ic; the
* other nodes from the operating point with VIN at 0 V), the pump lifts it to the trip and
* the limiter takes over; the load steps to 5 uA at 30 us and back at 50 us with 100 ns
* edges. ring_pp_mv: VOUT peak to peak over the last 20 us.
.include benches/fixture_ip.spice
.include benches/code1000.spice
Vsrc   vsrc 0 PWL(0 0 1u {vdd})
Rrange range vinp 10k
Iload  vout 0 PWL(0 0.2u 30u 0.2u 30.1u 5u 50u 5u 50.1u 0.2u)
.save v(vout) v(vinp) v(xvp.det)
.ic v(vout)=1.00
.tran 10n 80u
.control
run
meas tran ring_pp pp v(vout) from=60u to=80u
meas tran m_vout_mean_v avg v(vout) from=60u to=80u
let ring_pp_mv = ring_pp * 1e3
echo "ring_pp_mv = $&ring_pp_mv"
echo "vout_mean_v = $&m_vout_mean_v"
.endc
.end
