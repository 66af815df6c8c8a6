review_mon_step: monitor and limiter on 100 pF with a 5 uA and a 20 uA surplus step, and a one-LSB code step (review E5, D5)
* Block bench: each copy is vp_monitor + vp_limiter on one VOUT node with 100 pF, code
* 1000 (TRIM pins through 10 kohm). A pump stand-in feeds VOUT: a tester source through
* a resistor, held at 1.00 V for 60 us, then stepped to 1.60 V with a 100 ns edge:
* copy A through 100 kohm (5 uA at 1.10 V), copy B through 25 kohm (20 uA). Copy R is
* fed through 1 kohm and ramps at 2 mV/us after 60 us: its trip (DET at 0.3 V, where the
* shunt starts to conduct; DET is an analog level) is the reference trip_v.
* delay_5ua_us / delay_20ua_us: DET crossing 0.3 V less the time VOUT crossed trip_v; peak_*_v: VOUT's highest point; pp_*_mv: VOUT peak to peak
* over 180-200 us (the settled loop). Copy C (stand-in 1.60 V / 25 kohm) steps TRIM0 from
* GND to VOUT at 120 us (20 ns edge through 10 kohm, code 1000 -> 1001): lsb_mv is the
* change of the mean VOUT (100-120 us against 180-200 us) and settle_lsb_us /
* settle_lsb_5mv_us the last time after the step that VOUT is more than 2 / 5 mV from its
* final mean. settled_*_v: mean VOUT over 180-200 us.
Vpa   pa 0 PWL(0 0 10u 1.00 60u 1.00 60.1u 1.60)
Vpr   pr 0 PWL(0 0 10u 1.00 60u 1.00 210u 1.30)
Vt0c  t0c 0 PWL(0 0 120u 0 120.02u 1.6)
Ra    pa va 100k
Rb    pa vb 25k
Rc    pa vc 25k
Rr    pr vr 1k
Ca    va 0 100p
Cb    vb 0 100p
Cc    vc 0 100p
Cr    vr 0 100p
.subckt monlim vo det t0
Xmon  vo 0 t3 t2 t1 t0 det vp_monitor
Xlim  vo 0 det vp_limiter
Rt3   t3 vo 10k
Rt2   t2 0 10k
Rt1   t1 0 10k
.ends monlim
Rt0a  t0a 0 10k
Rt0b  t0b 0 10k
Rt0r  t0r 0 10k
Rt0c  t0cc t0c 10k
XA    va deta t0a monlim
XB    vb detb t0b monlim
XR    vr detr t0r monlim
XC    vc detc t0cc monlim
.save v(va) v(vb) v(vc) v(vr) v(deta) v(detb) v(detr)
.tran 10n 210u
.control
run
let ar = v(detr) - 0.3
meas tran trip_v find v(vr) when ar=0 rise=1 td=60u
let aa = v(deta) - 0.3
let ab = v(detb) - 0.3
meas tran ta_x when v(va)=trip_v rise=1 td=60u
meas tran tb_x when v(vb)=trip_v rise=1 td=60u
meas tran ta_d when aa=0 rise=1 td=60u
meas tran tb_d when ab=0 rise=1 td=60u
let delay_5ua_us = (ta_d - ta_x) * 1e6
let delay_20ua_us = (tb_d - tb_x) * 1e6
meas tran peak_5ua_v max v(va) from=60u to=210u
meas tran peak_20ua_v max v(vb) from=60u to=210u
meas tran ppa pp v(va) from=180u to=200u
meas tran ppb pp v(vb) from=180u to=200u
let pp_5ua_mv = ppa * 1e3
let pp_20ua_mv = ppb * 1e3
meas tran vc_before avg v(vc) from=100u to=120u
meas tran vc_after avg v(vc) from=180u to=200u
let lsb_mv = (vc_after - vc_before) * 1e3
let dev = abs(v(vc) - vc_after) - 2e-3
meas tran t_settle when dev=0 cross=LAST
let settle_lsb_us = (t_settle - 120e-6) * 1e6
let dev5 = abs(v(vc) - vc_after) - 5e-3
meas tran t_settle5 when dev5=0 cross=LAST
let settle_lsb_5mv_us = (t_settle5 - 120e-6) * 1e6
meas tran settled_5ua_v avg v(va) from=180u to=200u
meas tran settled_20ua_v avg v(vb) from=180u to=200u
echo "trip_v = $&trip_v"
echo "delay_5ua_us = $&delay_5ua_us"
echo "delay_20ua_us = $&delay_20ua_us"
echo "peak_5ua_v = $&peak_5ua_v"
echo "peak_20ua_v = $&peak_20ua_v"
echo "pp_5ua_mv = $&pp_5ua_mv"
echo "pp_20ua_mv = $&pp_20ua_mv"
echo "lsb_mv = $&lsb_mv"
echo "settle_lsb_us = $&settle_lsb_us"
echo "settle_lsb_5mv_us = $&settle_lsb_5mv_us"
.endc
.end
