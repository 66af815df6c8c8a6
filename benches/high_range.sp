high_range: parallel range, VIN 0.50 V, VOUT held at 1.00 V; PCE by tools/pce.py
* The row sets VIN with at.vdd = 0.50. RANGE strapped to the VIN pin through 10 kohm
* (parallel); code 1000. VOUT is held at 1.00 V by a source behind 100 ohm from the start,
* so the level shifter selects parallel at once. After 40 us the pump is in steady state;
* the deck writes pce.dat and tools/pce.py (post) takes P_out / P_in over 20 whole clock
* periods at the end. The oscillator, driver, level shifter and monitor draw from VIN
* or VOUT, so their power is in the figure.
.include benches/fixture_ip.spice
.include benches/code1000.spice
Vsrc   vsrc 0 PWL(0 0 1u {vdd})
Rrange range vinp 10k
Rhold  vout hold 100
Vhold  hold 0 1.00
.save v(vout) v(vinp) v(vsrc) v(xvp.p1) i(vhold)
.tran 10n 60u
.control
set wr_singlescale
set wr_vecnames
run
let vpin = v(vinp)
let iin = (v(vsrc) - v(vinp)) / 1k
let vout = v(vout)
let iout = i(vhold)
let clk = v(xvp.p1)
wrdata pce.dat vpin iin vout iout clk
meas tran vin_ripple_pp pp v(vinp) from=50u to=60u
let vin_ripple_mv = vin_ripple_pp * 1e3
echo "vin_ripple_mv = $&vin_ripple_mv"
.endc
.end
