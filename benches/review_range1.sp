review_range1: start-up with RANGE strapped to 1 from cold (review L4)
* As benches/startup.sp (VIN 0.30 V, no load, from all nodes at 0 V), but RANGE strapped
* to the VIN pin through 10 kohm: the level shifter must hold series until VOUT is good,
* then switch to parallel. Stops once VOUT passes 0.75 V. Not a row.
.include benches/fixture_ip.spice
.include benches/code1000.spice
Vsrc   vsrc 0 PWL(0 0 1u {vdd})
Rrange range vinp 10k
.save v(vout) v(xvp.par_h)
.tran 10n 300u
.control
stop when v(vout) > 0.75
run
meas tran t070 when v(vout)=0.70 rise=1
let t070_us = t070 * 1e6
echo "t070_us = $&t070_us"
.endc
.end
