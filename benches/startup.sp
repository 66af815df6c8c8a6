startup: series range, no load, all nodes from 0 V: time for VOUT to reach 0.70 V
* The row sets VIN with at.vdd (0.30 V; the stretch row 0.22 V). The source rises from
* 0 V in 1 us, so the operating point at t = 0 has every node at 0 V. RANGE strapped to
* GND through 10 kohm (series); code 1000. A run that never reaches 0.70 V has no figure
* (the run ends at 220 us, past the 200 us limit); it stops once VOUT passes 0.75 V.
.include benches/fixture_ip.spice
.include benches/code1000.spice
Vsrc   vsrc 0 PWL(0 0 1u {vdd})
Rrange range 0 10k
.save v(vout) v(vinp)
.tran 10n 220u
.control
stop when v(vout) > 0.75
run
meas tran t070 when v(vout)=0.70 rise=1
let t070_us = t070 * 1e6
echo "t070_us = $&t070_us"
.endc
.end
