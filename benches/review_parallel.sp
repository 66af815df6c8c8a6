review_parallel: high_range condition with the pump core's device currents (review O2, O3, L5)
* As benches/high_range.sp (VIN 0.50 V, parallel, VOUT held at 1.00 V), 60 us, plus the
* currents of the devices named in the schematic (probe names hold for the schematic only):
* chain 1 delivers through Sc (xrs.xsca/xscb, drain on VOUT; the PSP [ids] of a PMOS is positive
* from source to drain, so delivery into VOUT reads positive), chain 2 through the output
* NMOS MNo (xnoa/xnob, source on VOUT); the series-range tap selects (xrs.xsusa/xsusb on
* S2's upper tap, xrs.xl3sa/xl3sb on S3's lower tap) and Sa (xrs.xsaa/xsab) are off here.
* Averages over 50-60 us. Not a row: the review table's figures.
.include benches/fixture_ip.spice
.include benches/code1000.spice
Vsrc   vsrc 0 PWL(0 0 1u {vdd})
Rrange range vinp 10k
Rhold  vout hold 100
Vhold  hold 0 1.00
.save v(vout) v(vinp) i(vhold)
+ @n.xvp.xcore.xrs.xsca.nsg13_lv_pmos[ids] @n.xvp.xcore.xrs.xscb.nsg13_lv_pmos[ids]
+ @n.xvp.xcore.xnoa.nsg13_lv_nmos[ids] @n.xvp.xcore.xnob.nsg13_lv_nmos[ids]
+ @n.xvp.xcore.xrs.xsusa.nsg13_lv_pmos[ids] @n.xvp.xcore.xrs.xsusb.nsg13_lv_pmos[ids]
+ @n.xvp.xcore.xrs.xl3sa.nsg13_lv_pmos[ids] @n.xvp.xcore.xrs.xl3sb.nsg13_lv_pmos[ids]
+ @n.xvp.xcore.xrs.xsaa.nsg13_lv_pmos[ids] @n.xvp.xcore.xrs.xsab.nsg13_lv_pmos[ids]
.tran 10n 60u
.control
run
let ich1 = @n.xvp.xcore.xrs.xsca.nsg13_lv_pmos[ids] + @n.xvp.xcore.xrs.xscb.nsg13_lv_pmos[ids]
let ich2 = @n.xvp.xcore.xnoa.nsg13_lv_nmos[ids] + @n.xvp.xcore.xnob.nsg13_lv_nmos[ids]
let isus = abs(@n.xvp.xcore.xrs.xsusa.nsg13_lv_pmos[ids]) + abs(@n.xvp.xcore.xrs.xsusb.nsg13_lv_pmos[ids])
let il3s = abs(@n.xvp.xcore.xrs.xl3sa.nsg13_lv_pmos[ids]) + abs(@n.xvp.xcore.xrs.xl3sb.nsg13_lv_pmos[ids])
let isa = abs(@n.xvp.xcore.xrs.xsaa.nsg13_lv_pmos[ids]) + abs(@n.xvp.xcore.xrs.xsab.nsg13_lv_pmos[ids])
meas tran m_ich1 avg ich1 from=50u to=60u
meas tran m_ich2 avg ich2 from=50u to=60u
meas tran m_isus avg isus from=50u to=60u
meas tran m_il3s avg il3s from=50u to=60u
meas tran m_isa avg isa from=50u to=60u
meas tran m_iout avg i(vhold) from=50u to=60u
meas tran m_ripple pp v(vinp) from=50u to=60u
let chain1_ua = m_ich1 * 1e6
let chain2_ua = m_ich2 * 1e6
let iout_ua = m_iout * 1e6
let sel_s2_series_off_na = m_isus * 1e9
let sel_s3_series_off_na = m_il3s * 1e9
let sa_off_na = m_isa * 1e9
let vin_ripple_mv = m_ripple * 1e3
echo "chain1_ua = $&chain1_ua"
echo "chain2_ua = $&chain2_ua"
echo "iout_ua = $&iout_ua"
echo "sel_s2_series_off_na = $&sel_s2_series_off_na"
echo "sel_s3_series_off_na = $&sel_s3_series_off_na"
echo "sa_off_na = $&sa_off_na"
echo "vin_ripple_mv = $&vin_ripple_mv"
.endc
.end
