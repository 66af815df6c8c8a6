review_clkdrv: oscillator and clock driver on the pump core (review C1, D2, B1, B2, D9)
* vp_osc + vp_clkdrv supplied from the bench's open-circuit source {vdd} through 1 kohm
* with the top level's VIN decoupling (4 x cap_cmim 129 um x 129 um, as in
* netlist/velvet_pump.spice), the phases loaded by their real next stage, vp_pump_core,
* whose VOUT is held by a source behind 100 ohm: 0.80 V in the series range (vdd below
* 0.40 V, RANGE and the range drives at GND through 10 kohm), 1.00 V in the parallel range
* (RANGE at the VIN pin, SER_H/PAR_H at the held VOUT through 10 kohm). The wire loads on
* OSC, P1 and P2 are the top level's. Not a row: the review table's figures.
*
* Zero-volt sources VOSC and VDRV only measure the supply current of each block.
* Printed (averages over 25-40 us; P1's final devices by their schematic names):
*   fclk_mhz           clock frequency, from OSC
*   p1_hi_v, p1_lo_v   P1's level averaged over the time it sits above / below the middle
*   p2_hi_v, p2_lo_v   the same for P2 (the middle is half the VIN pin's voltage)
*   p1_swing_pct       P1's peak-to-peak swing against the VIN pin's voltage
*   ron_p_kohm         final PMOS of P1: mean drop (VIN pin - P1) / mean current, over the
*                      time P1 sits above the middle (its average current while on)
*   ron_n_kohm         final NMOS of P1: mean P1 / mean current, while P1 is below it
*   t_rise_ns, t_fall_ns  P1's edges between 10 % and 90 % of the VIN pin's voltage (first
*                      edges after 25 us; meaningless where p1_swing_pct is small)
*   rise_pct, fall_pct  each edge against the clock period
*   iosc_ua, idrv_ua   supply current of the oscillator and of the driver
*   iload_ua           current the final PMOS of both phases deliver into the phases
*   gate_uw            oscillator + driver power less the phases' load charge:
*                      VIN pin x (iosc + idrv - iload)
*   nwd_fb_v           forward bias of the driver's PMOS n-well NWD (VIN pin - NWD)
.param rng = {vdd > 0.4 ? 1 : 0}
.param vhold = {vdd > 0.4 ? 1.00 : 0.80}
Vsrc   vsrc 0 PWL(0 0 1u {vdd})
Rsrc   vsrc vinp 1k
XCdec1 vinp 0 cap_cmim w=129u l=129u
XCdec2 vinp 0 cap_cmim w=129u l=129u
XCdec3 vinp 0 cap_cmim w=129u l=129u
XCdec4 vinp 0 cap_cmim w=129u l=129u
Vrng   rngs 0 PWL(0 0 1u {rng*vdd})
Rrange rngs range 10k
VOSC   vinp vosc 0
VDRV   vinp vdrv 0
Xosc   vosc 0 range osc vp_osc
Xdrv   vdrv 0 osc p1 p2 vp_clkdrv
Xcore  vinp vout 0 p1 p2 serh parh vp_pump_core
XwOSC  osc 0 cparasitic c=10f
XwP1   p1  0 cparasitic c=60f
XwP2   p2  0 cparasitic c=60f
Rhold  vout hold 100
Vhold  hold 0 PWL(0 0 1u {vhold})
Rser   serh drvh 10k
Rpar   parh drvh 10k
Vdrvh  drvh 0 PWL(0 0 1u {rng*vhold})
.save v(vinp) v(osc) v(p1) v(p2) i(vosc) i(vdrv) v(xdrv.nwd)
+ @n.xdrv.xmp13.nsg13_lv_pmos[ids] @n.xdrv.xmn13.nsg13_lv_nmos[ids]
+ @n.xdrv.xmp23.nsg13_lv_pmos[ids]
.tran 5n 40u
.control
run
meas tran vpin avg v(vinp) from=25u to=40u
let vm = vpin / 2
meas tran tper trig v(osc) val=$&vm rise=1 td=25u targ v(osc) val=$&vm rise=4 td=25u
let fclk_mhz = 3 / tper / 1e6
* levels: time-weighted means above and below the middle
let h1 = v(p1) gt vm
let l1 = v(p1) le vm
let h2 = v(p2) gt vm
let l2 = v(p2) le vm
let p1h = v(p1) * h1
let p1l = v(p1) * l1
let p2h = v(p2) * h2
let p2l = v(p2) * l2
meas tran m_h1 avg h1 from=25u to=40u
meas tran m_l1 avg l1 from=25u to=40u
meas tran m_h2 avg h2 from=25u to=40u
meas tran m_l2 avg l2 from=25u to=40u
meas tran m_p1h avg p1h from=25u to=40u
meas tran m_p1l avg p1l from=25u to=40u
meas tran m_p2h avg p2h from=25u to=40u
meas tran m_p2l avg p2l from=25u to=40u
let p1_hi_v = m_p1h / (m_h1 + 1e-12)
let p1_lo_v = m_p1l / (m_l1 + 1e-12)
let p2_hi_v = m_p2h / (m_h2 + 1e-12)
let p2_lo_v = m_p2l / (m_l2 + 1e-12)
meas tran p1max max v(p1) from=25u to=40u
meas tran p1min min v(p1) from=25u to=40u
let p1_swing_pct = (p1max - p1min) / vpin * 100
* on-resistance of P1's final devices at their average current while on
let dp = (v(vinp) - v(p1)) * h1
let ip = @n.xdrv.xmp13.nsg13_lv_pmos[ids] * h1
let dn = v(p1) * l1
let in = @n.xdrv.xmn13.nsg13_lv_nmos[ids] * l1
meas tran m_dp avg dp from=25u to=40u
meas tran m_ip avg ip from=25u to=40u
meas tran m_dn avg dn from=25u to=40u
meas tran m_in avg in from=25u to=40u
let ron_p_kohm = m_dp / (abs(m_ip) + 1e-15) / 1e3
let ron_n_kohm = m_dn / (abs(m_in) + 1e-15) / 1e3
* edges: 10-90 % of the VIN pin's voltage
let v10 = 0.1 * vpin
let v90 = 0.9 * vpin
meas tran tr trig v(p1) val=$&v10 rise=1 td=25u targ v(p1) val=$&v90 rise=1 td=25u
meas tran tf trig v(p1) val=$&v90 fall=1 td=25u targ v(p1) val=$&v10 fall=1 td=25u
let t_rise_ns = tr * 1e9
let t_fall_ns = tf * 1e9
let rise_pct = tr / (tper / 3) * 100
let fall_pct = tf / (tper / 3) * 100
* supply currents and gate power
meas tran m_iosc avg i(vosc) from=25u to=40u
meas tran m_idrv avg i(vdrv) from=25u to=40u
let ild = @n.xdrv.xmp13.nsg13_lv_pmos[ids] + @n.xdrv.xmp23.nsg13_lv_pmos[ids]
meas tran m_ild avg ild from=25u to=40u
let iosc_ua = m_iosc * 1e6
let idrv_ua = m_idrv * 1e6
let iload_ua = m_ild * 1e6
let gate_uw = vpin * (m_iosc + m_idrv - m_ild) * 1e6
meas tran m_nwd avg v(xdrv.nwd) from=25u to=40u
let nwd_fb_v = vpin - m_nwd
echo "vin_pin_v = $&vpin"
echo "fclk_mhz = $&fclk_mhz"
echo "p1_hi_v = $&p1_hi_v"
echo "p1_lo_v = $&p1_lo_v"
echo "p2_hi_v = $&p2_hi_v"
echo "p2_lo_v = $&p2_lo_v"
echo "p1_swing_pct = $&p1_swing_pct"
echo "ron_p_kohm = $&ron_p_kohm"
echo "ron_n_kohm = $&ron_n_kohm"
echo "t_rise_ns = $&t_rise_ns"
echo "t_fall_ns = $&t_fall_ns"
echo "rise_pct = $&rise_pct"
echo "fall_pct = $&fall_pct"
echo "iosc_ua = $&iosc_ua"
echo "idrv_ua = $&idrv_ua"
echo "iload_ua = $&iload_ua"
echo "gate_uw = $&gate_uw"
echo "nwd_fb_v = $&nwd_fb_v"
.endc
.end
