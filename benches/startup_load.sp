startup_load: series range, a load on from cold, all nodes from 0 V: does VOUT come up
* For the datasheet's start-up note (`make sweeps`, sweeps/sweeps.toml), not a row of the
* specification (the start-up row is stated with no load). As benches/startup.sp (VIN set
* with --at vdd, the source rising from 0 V in 1 us; RANGE strapped to GND through 10 kohm;
* code 1000; the run ends at 220 us, or once VOUT passes 0.75 V) with the tag's load on
* VOUT from t = 0, set with --at iload=... (benches/load.spice).
* Printed: t070_us where VOUT reaches 0.70 V; VOUT at 100 us and 200 us where the run got
* there, and VOUT and the VIN pin at the run's last point.
.include benches/fixture_ip.spice
.include benches/code1000.spice
Vsrc   vsrc 0 PWL(0 0 1u {vdd})
Rrange range 0 10k
.param iload = 0.5u
.include benches/load.spice
.save v(vout) v(vinp)
.tran 10n 220u
.control
stop when v(vout) > 0.75
run
* each measure only where the run got there, so that none reports a failure
let last = length(time) - 1
let tend = time[last] * 1e6
let vmax = vecmax(v(vout))
if vmax > 0.70
  meas tran t070 when v(vout)=0.70 rise=1
  let t070_us = t070 * 1e6
  echo "t070_us = $&t070_us"
end
if tend > 100
  meas tran v100 find v(vout) at=100u
  echo "vout_100us_v = $&v100"
end
if tend > 200
  meas tran v200 find v(vout) at=200u
  echo "vout_200us_v = $&v200"
end
let vend = v(vout)[last]
let vpin = v(vinp)[last]
echo "vout_end_v = $&vend"
echo "vin_pin_end_v = $&vpin"
echo "t_end_us = $&tend"
.endc
.end
