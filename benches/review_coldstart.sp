review_coldstart: range-switch and aux tap-select currents at cold start (review O3, O4)
* Series range, VIN 0.30 V (at.vdd), no load, from all nodes at 0 V, as benches/startup.sp,
* for the first 20 us: the currents of Sb (xrs.xsba/xsbb), Sc (xrs.xsca/xscb) and the
* parallel-range tap selects on the aux line (xrs.xsupa/xsupb), all meant to be off in
* series. Probe names hold for the schematic only. Not a row: the review table's figures.
.include benches/fixture_ip.spice
.include benches/code1000.spice
Vsrc   vsrc 0 PWL(0 0 1u {vdd})
Rrange range 0 10k
.save v(vout)
+ @n.xvp.xcore.xrs.xsba.nsg13_lv_nmos[ids] @n.xvp.xcore.xrs.xsbb.nsg13_lv_nmos[ids]
+ @n.xvp.xcore.xrs.xsca.nsg13_lv_pmos[ids] @n.xvp.xcore.xrs.xscb.nsg13_lv_pmos[ids]
+ @n.xvp.xcore.xrs.xsupa.nsg13_lv_pmos[ids] @n.xvp.xcore.xrs.xsupb.nsg13_lv_pmos[ids]
.tran 10n 20u
.control
run
let isb = abs(@n.xvp.xcore.xrs.xsba.nsg13_lv_nmos[ids]) + abs(@n.xvp.xcore.xrs.xsbb.nsg13_lv_nmos[ids])
let isc = abs(@n.xvp.xcore.xrs.xsca.nsg13_lv_pmos[ids]) + abs(@n.xvp.xcore.xrs.xscb.nsg13_lv_pmos[ids])
let isup = abs(@n.xvp.xcore.xrs.xsupa.nsg13_lv_pmos[ids]) + abs(@n.xvp.xcore.xrs.xsupb.nsg13_lv_pmos[ids])
meas tran m_sb avg isb from=1u to=20u
meas tran m_sbpk max isb from=1u to=20u
meas tran m_sc avg isc from=1u to=20u
meas tran m_scpk max isc from=1u to=20u
meas tran m_sup avg isup from=1u to=20u
meas tran m_suppk max isup from=1u to=20u
let sb_avg_na = m_sb * 1e9
let sb_peak_na = m_sbpk * 1e9
let sc_avg_na = m_sc * 1e9
let sc_peak_na = m_scpk * 1e9
let selaux_avg_na = m_sup * 1e9
let selaux_peak_na = m_suppk * 1e9
echo "sb_avg_na = $&sb_avg_na"
echo "sb_peak_na = $&sb_peak_na"
echo "sc_avg_na = $&sc_avg_na"
echo "sc_peak_na = $&sc_peak_na"
echo "selaux_avg_na = $&selaux_avg_na"
echo "selaux_peak_na = $&selaux_peak_na"
.endc
.end
