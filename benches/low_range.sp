low_range: series range, VIN 0.30 V, 0.5 uA load, settled VOUT
* The row sets VIN with at.vdd = 0.30 (the source rises from 0 in 1 us, all nodes from 0 V);
* RANGE strapped to GND through 10 kohm (series);
* code 1000. Starts from all nodes at 0 V; VOUT is averaged over 180-200 us (at tt it is
* then still rising by about 1.5 mV/us, so the figure is a lower bound of the settled value).
.include benches/fixture_ip.spice
.include benches/code1000.spice
Vsrc   vsrc 0 PWL(0 0 1u {vdd})
Rrange range 0 10k
.param iload = 0.5u
.include benches/load.spice
.save v(vout) v(vinp) v(xvp.osc)
.tran 10n 200u
.control
run
meas tran m_vout_v avg v(vout) from=180u to=200u
meas tran m_vin_pin_v avg v(vinp) from=180u to=200u
let vmid = m_vin_pin_v / 2
meas tran tper10 trig v(xvp.osc) val=$&vmid rise=1 td=180u targ v(xvp.osc) val=$&vmid rise=11 td=180u
let fclk = 10 / tper10 / 1e6
echo "vout_v = $&m_vout_v"
echo "vin_pin_v = $&m_vin_pin_v"
echo "fclk_mhz = $&fclk"
.endc
.end
