low_range: series range, VIN 0.30 V, 0.5 uA load, settled VOUT
* The row sets VIN with at.vdd = 0.30 (the source rises from 0 in 1 us); RANGE strapped to
* GND through 10 kohm (series); code 1000. The row asks for the settled VOUT, not a
* start-up: VOUT starts at the limit, 0.80 V, with the stage nodes on the ideal ladder below
* it (benches/settled.spice), and the pump either lifts it or lets it fall toward its
* settled level.
* vout_v is the mean over 70-80 us; dvdt_mv_us says which way VOUT still moves (from the
* mean over 50-60 us to 70-80 us): positive, the figure is a lower bound of the settled
* value; negative, an upper bound.
.include benches/fixture_ip.spice
.include benches/code1000.spice
Vsrc   vsrc 0 PWL(0 0 1u {vdd})
Rrange range 0 10k
.param iload = 0.5u
.include benches/load.spice
.save v(vout) v(vinp) v(xvp.osc)
.param vset = 0.80
.param nch = 1
.include benches/settled.spice
.tran 10n 80u
.control
run
meas tran m_vout_v avg v(vout) from=70u to=80u
meas tran m_vout_early_v avg v(vout) from=50u to=60u
let dvdt = (m_vout_v - m_vout_early_v) / 20 * 1e3
meas tran m_vin_pin_v avg v(vinp) from=70u to=80u
let vmid = m_vin_pin_v / 2
let tper10 = 0
meas tran tper10 trig v(xvp.osc) val=$&vmid rise=1 td=60u targ v(xvp.osc) val=$&vmid rise=11 td=60u
echo "vout_v = $&m_vout_v"
echo "dvdt_mv_us = $&dvdt"
echo "vin_pin_v = $&m_vin_pin_v"
if tper10 > 0
  let fclk = 10 / tper10 / 1e6
  echo "fclk_mhz = $&fclk"
end
.endc
.end
