function_window: the whole IP from cold at the corner's VIN, RANGE by window, 0.2 uA
* VIN is the corner's (0.26 V ss_cold, 0.50 V tt, 0.64 V ff_hot); RANGE is strapped to
* the VIN pin (parallel) when VIN >= 0.40 V and to GND (series) below, each through
* 10 kohm; code 1000. From all nodes at 0 V to a settled VOUT, averaged at the end.
.include benches/fixture_ip.spice
.include benches/code1000.spice
Vsrc   vsrc 0 PWL(0 0 1u {vdd})
Rrpar  range vinp {vdd >= 0.40 ? 10k : 1e12}
Rrser  range 0 {vdd >= 0.40 ? 1e12 : 10k}
.param iload = 0.2u
.include benches/load.spice
.save v(vout) v(vinp) v(xvp.osc)
.tran 10n 150u
.control
run
meas tran m_vout_v avg v(vout) from=130u to=150u
meas tran vin_pin_v avg v(vinp) from=130u to=150u
let vmid = vin_pin_v / 2
let tper10 = 0
meas tran tper10 trig v(xvp.osc) val=$&vmid rise=1 td=130u targ v(xvp.osc) val=$&vmid rise=11 td=130u
echo "vout_v = $&m_vout_v"
if tper10 > 0
  let fclk = 10 / tper10 / 1e6
  echo "fclk_mhz = $&fclk"
end
.endc
.end
