review_pce_split: where the input power goes in the high_range condition (review E7)
* The blocks wired as netlist/velvet_pump.spice wires them (its VIN decoupling and wire
* loads), with a 0 V meter in each block's supply and in each clock phase between the
* driver and the core: parallel (RANGE at the VIN pin through 10 kohm), code 1000, VIN
* (at.vdd, 0.50 V) through 1 kohm, VOUT held at 1.00 V by a source behind 100 ohm, as
* benches/high_range.sp. Averages over 40-60 us (the pump settled). Not a row.
*
* Printed (uA unless named):
*   iout           current into the holding source (the delivered current)
*   iin            current from the source into the VIN pin
*   ratio          iin / iout (an ideal pump of two chains of two stages: 3)
*   i_core_vin     the core's VIN pin (the chains' inputs; ideal: iout)
*   i_phase        charge the driver sends into the two phases per second (the positive
*                  part of each phase meter: the pump capacitors' bottom plates and the
*                  phases' stray, charged from VIN; ideal: 2 iout, the clocked share)
*   i_phase_excess i_phase - 2 iout: stray charged each period, reverse charge
*   i_drv_gates    the driver's supply less i_phase: its gates, its boost and crowbar
*   i_osc, i_ls    oscillator and level shifter from VIN
*   i_ls_vout, i_mon, i_lim  level shifter, monitor and shunt from VOUT (inside iout's
*                  source: they lower the delivered current)
*   pce_pct        1.00 V x iout / mean(V(VIN pin) x iin), over the same window (the
*                  hold is 1.00 V: written as a number in the control lines)
*   fclk_mhz       from P1's rising edges
.param vhold = 1.00
Vsrc   vsrc 0 PWL(0 0 1u {vdd})
Rsrc   vsrc vinp 1k
XCdec1 vinp 0 cap_cmim w=129u l=129u
XCdec2 vinp 0 cap_cmim w=129u l=129u
XCdec3 vinp 0 cap_cmim w=129u l=129u
XCdec4 vinp 0 cap_cmim w=129u l=129u
XCmos1 0 vinp 0 0 sg13_lv_pmos w=1500u l=10u ng=150
XCmos2 0 vinp 0 0 sg13_lv_pmos w=1500u l=10u ng=150
XCmos3 0 vinp 0 0 sg13_lv_pmos w=1500u l=10u ng=150
XCmos4 0 vinp 0 0 sg13_lv_pmos w=1500u l=10u ng=150
Vosc   vinp vosc 0
Vdrv   vinp vdrv 0
Vls    vinp vls 0
Vcin   vinp vcin 0
Vlsout vout vlso 0
Vmon   vout vmono 0
Vlim   vout vlimo 0
Vp1    p1d p1 0
Vp2    p2d p2 0
Xosc   vosc 0 range osc vp_osc
Xdrv   vdrv 0 osc p1d p2d vp_clkdrv
Xls    vls vlso 0 range serh parh vp_levelshift
Xcore  vcin vout 0 p1 p2 serh parh vp_pump_core
Xmon   vmono 0 trim3 trim2 trim1 trim0 det vp_monitor
Xlim   vlimo 0 det vp_limiter
XwOSC  osc  0 cparasitic c=10f
XwSER  serh 0 cparasitic c=20f
XwPAR  parh 0 cparasitic c=20f
XwDET  det  0 cparasitic c=5f
XwP1   p1   0 cparasitic c=60f
XwP2   p2   0 cparasitic c=60f
Rrange range vinp 10k
.include benches/code1000.spice
Cload  vout 0 100p
Rhold  vout hold 100
Vhold  hold 0 {vhold}
.save v(vinp) v(vsrc) v(p1) i(vhold) i(vosc) i(vdrv) i(vls) i(vcin) i(vlsout) i(vmon) i(vlim) i(vp1) i(vp2)
.tran 10n 60u
.control
run
let iin_v = (v(vsrc) - v(vinp)) / 1k
let ip1p = (i(vp1) + abs(i(vp1))) / 2
let ip2p = (i(vp2) + abs(i(vp2))) / 2
let pin_v = v(vinp) * iin_v
meas tran m_iout avg i(vhold) from=40u to=60u
meas tran m_iin avg iin_v from=40u to=60u
meas tran m_pin avg pin_v from=40u to=60u
meas tran m_cin avg i(vcin) from=40u to=60u
meas tran m_drv avg i(vdrv) from=40u to=60u
meas tran m_osc avg i(vosc) from=40u to=60u
meas tran m_ls avg i(vls) from=40u to=60u
meas tran m_lso avg i(vlsout) from=40u to=60u
meas tran m_mon avg i(vmon) from=40u to=60u
meas tran m_lim avg i(vlim) from=40u to=60u
meas tran m_p1 avg ip1p from=40u to=60u
meas tran m_p2 avg ip2p from=40u to=60u
meas tran vp1mid avg v(p1) from=40u to=60u
meas tran t1 when v(p1)=$&vp1mid rise=1 td=40u
meas tran t2 when v(p1)=$&vp1mid rise=11 td=40u
let iout = m_iout * 1e6
let iin = m_iin * 1e6
let ratio = m_iin / m_iout
let i_core_vin = m_cin * 1e6
let i_phase = (m_p1 + m_p2) * 1e6
let i_phase_excess = i_phase - 2 * iout
let i_drv_gates = (m_drv - m_p1 - m_p2) * 1e6
let i_osc = m_osc * 1e6
let i_ls = m_ls * 1e6
let i_ls_vout = m_lso * 1e6
let i_mon = m_mon * 1e6
let i_lim = m_lim * 1e6
let pce_pct = 100 * 1.00 * m_iout / m_pin
let fclk_mhz = 10 / (t2 - t1) / 1e6
echo "iout = $&iout"
echo "iin = $&iin"
echo "ratio = $&ratio"
echo "i_core_vin = $&i_core_vin"
echo "i_phase = $&i_phase"
echo "i_phase_excess = $&i_phase_excess"
echo "i_drv_gates = $&i_drv_gates"
echo "i_osc = $&i_osc"
echo "i_ls = $&i_ls"
echo "i_ls_vout = $&i_ls_vout"
echo "i_mon = $&i_mon"
echo "i_lim = $&i_lim"
echo "pce_pct = $&pce_pct"
echo "fclk_mhz = $&fclk_mhz"
.endc
.end
