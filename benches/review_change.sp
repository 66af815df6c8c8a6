review_change: peak current through the series switch Sa at a series -> parallel change (review L4)
* VIN 0.50 V (at.vdd) from cold with RANGE at 0 (series); VOUT settles at the limiter's
* level; at 40 us RANGE rises to the VIN level through 10 kohm (100 ns edge). The peak of
* |Sa| current (xrs.xsaa + xsab) from 39 to 60 us against its series-mode level before
* the change shows whether Sa and Sb/Sc overlap. Probe names hold for the schematic only.
.include benches/fixture_ip.spice
.include benches/code1000.spice
Vsrc   vsrc 0 PWL(0 0 1u {vdd})
Vrsel  rsel 0 PWL(0 0 40u 0 40.1u {vdd})
Rrange range rsel 10k
.param iload = 0.5u
.include benches/load.spice
.save v(vout) v(xvp.ser_h) v(xvp.par_h)
+ @n.xvp.xcore.xrs.xsaa.nsg13_lv_pmos[ids] @n.xvp.xcore.xrs.xsab.nsg13_lv_pmos[ids]
.tran 10n 60u
.control
run
let isa = abs(@n.xvp.xcore.xrs.xsaa.nsg13_lv_pmos[ids]) + abs(@n.xvp.xcore.xrs.xsab.nsg13_lv_pmos[ids])
meas tran m_before max isa from=30u to=39u
meas tran m_during max isa from=39u to=60u
meas tran m_vmin min v(vout) from=39u to=60u
let sa_peak_series_ua = m_before * 1e6
let sa_peak_change_ua = m_during * 1e6
echo "sa_peak_series_ua = $&sa_peak_series_ua"
echo "sa_peak_change_ua = $&sa_peak_change_ua"
echo "vout_min_change_v = $&m_vmin"
.endc
.end
