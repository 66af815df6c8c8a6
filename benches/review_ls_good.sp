review_ls_good: level shifter's VOUT-good trip and idle current (review D3)
* The level shifter alone: VIN pin from the corner's open-circuit VIN through 1 kohm,
* RANGE strapped to GND through 10 kohm, SER_H and PAR_H loaded with 1 pF each (the
* range switches' gates). Its VOUT pin is held at 0.40 V for 100 us (cold bias, below
* the trip), ramped to 1.00 V at 2 mV/us, and held there to 500 us. trip_v is VOUT where
* the detector's restored output GD crosses half of VOUT going up; idle_na is the mean
* VOUT-pin current over 450-500 us at 1.00 V (GOOD high, series). Start-up from VOUT = 0:
* vr_mv is the reference resistor's voltage (n Vt ln 2 once the nA loop runs, 0 if it
* never started) over the last 10 us of the 0.40 V hold, and gd_hold_v the highest GD
* over the hold (GOOD must stay low below the trip). Not a row.
Vsrc   vsrc 0 {vdd}
Rsrc   vsrc vinp 1k
Vsup   vsup 0 PWL(0 0 5u 0.40 100u 0.40 400u 1.00)
Vmeter vsup vsm 0
Rs     vsm vo 1k
Rrange range 0 10k
Xls    vinp vo 0 range ser_h par_h vp_levelshift
Cser   ser_h 0 1p
Cpar   par_h 0 1p
.save v(vo) v(xls.gd) i(vmeter) v(xls.bnr)
.tran 50n 500u
.control
run
let above = v(xls.gd) - v(vo) / 2
meas tran m_trip find v(vo) when above=0 rise=1 td=100u
meas tran m_idle avg i(vmeter) from=450u to=500u
let idle_na = m_idle * 1e9
meas tran m_vr avg v(xls.bnr) from=90u to=100u
let vr_mv = m_vr * 1e3
meas tran gd_hold_v max v(xls.gd) from=5u to=100u
echo "trip_v = $&m_trip"
echo "idle_na = $&idle_na"
echo "vr_mv = $&vr_mv"
echo "gd_hold_v = $&gd_hold_v"
.endc
.end
