review_core_series: the pump core alone in series, VIN 0.26-0.30 V, 0.5 uA (review D1, O1, E2)
* The core driven as the architecture's block run: two-phase clocks of 0 to VIN at
* fclk = 0.35 MHz (parameter fclk below; 0.35 MHz is the ss_cold clock budget's floor, the
* review's test point; runs before the switched-body core used 0.5 MHz) with 10 ns edges
* and 20 ns dead time, each through 2 kohm (the bench's tester,
* outside the IP); VIN (at.vdd) through 1 kohm; SER_H and PAR_H to GND through 10 kohm
* (series); VOUT on 100 pF and 0.5 uA. VOUT starts at 0.85 V and the pumped nodes near
* their settled levels, so 200 us is enough to settle: vout_v is the mean over
* 180-200 us and vout_slope_mv_us the drift from 160-170 us to 190-200 us.
* Per-stage switch drop (branch A, the mean over the last 20 periods of the voltage from
* one pumped node to the next, sampled 20 ns before the end of the half period in which
* the link conducts): drop1 VIN -> X1A (S1's secondary NMOS), drop2 X1A -> X2A (S1's
* transfer PMOS and S2's secondary), drop3 X2A -> X3A (S2's PMOS, Sa, S3's secondary),
* drop4 X3A -> X4A (S3's PMOS, S4's secondary), drop5 X4A -> VOUT (S4's PMOS and the
* output switch). Not a row: the review table's figures.
.param fclk = 0.35e6
.param tper = {1/fclk}
.csparam tpc = {1/fclk}
Vsrc  vsrc 0 {vdd}
Rsrc  vsrc vinp 1k
Vp1   p1s 0 PULSE(0 {vdd} 20n 10n 10n {tper/2-40n} {tper})
Vp2   p2s 0 PULSE(0 {vdd} {tper/2+20n} 10n 10n {tper/2-40n} {tper})
Rp1   p1s p1 2k
Rp2   p2s p2 2k
Rser  ser 0 10k
Rpar  par 0 10k
Xc    vinp vout 0 p1 p2 ser par vp_pump_core
Cload vout 0 100p
.param iload = 0.5u
.include benches/load.spice
.ic v(vout)=0.85 v(xc.x1a)={0.6*vdd} v(xc.x1b)={0.6*vdd} v(xc.x2a)={1.2*vdd}
+ v(xc.x2b)={1.2*vdd} v(xc.x3a)={1.8*vdd} v(xc.x3b)={1.8*vdd} v(xc.x4a)={2.4*vdd}
+ v(xc.x4b)={2.4*vdd}
.save v(vout) v(vinp) v(p1) v(p2) v(xc.x1a) v(xc.x2a) v(xc.x3a) v(xc.x4a)
.tran 10n 200u
.control
run
meas tran m_vout avg v(vout) from=180u to=200u
meas tran m_v1 avg v(vout) from=160u to=170u
meas tran m_v2 avg v(vout) from=190u to=200u
let vout_slope_mv_us = (m_v2 - m_v1) * 1e3 / 30
let d1 = 0
let d2 = 0
let d3 = 0
let d4 = 0
let d5 = 0
let tp = tpc
let k = 0
* X1A, X3A charge in P2's half (P1 low), X2A, X4A and VOUT (from X4A) in P1's half
while k < 20
  let t0 = 200u - (k + 1) * tp
  let ta = t0 + tp - 20n
  let tb = t0 + tp/2 - 20n
  meas tran a1 find v(vinp) at=$&ta
  meas tran b1 find v(xc.x1a) at=$&ta
  meas tran a2 find v(xc.x1a) at=$&tb
  meas tran b2 find v(xc.x2a) at=$&tb
  meas tran a3 find v(xc.x2a) at=$&ta
  meas tran b3 find v(xc.x3a) at=$&ta
  meas tran a4 find v(xc.x3a) at=$&tb
  meas tran b4 find v(xc.x4a) at=$&tb
  meas tran a5 find v(xc.x4a) at=$&ta
  meas tran b5 find v(vout) at=$&ta
  let d1 = d1 + (a1 - b1) / 20
  let d2 = d2 + (a2 - b2) / 20
  let d3 = d3 + (a3 - b3) / 20
  let d4 = d4 + (a4 - b4) / 20
  let d5 = d5 + (a5 - b5) / 20
  let k = k + 1
end
let drop1_mv = d1 * 1e3
let drop2_mv = d2 * 1e3
let drop3_mv = d3 * 1e3
let drop4_mv = d4 * 1e3
let drop5_mv = d5 * 1e3
echo "vout_v = $&m_vout"
echo "vout_slope_mv_us = $&vout_slope_mv_us"
echo "drop1_mv = $&drop1_mv"
echo "drop2_mv = $&drop2_mv"
echo "drop3_mv = $&drop3_mv"
echo "drop4_mv = $&drop4_mv"
echo "drop5_mv = $&drop5_mv"
.endc
.end
