function_modes: cold start in series at 0.30 V, then 0.50 V in parallel, then 0.64 V
* VIN's open-circuit value: 0.30 V from cold, 0.50 V from 150 us, 0.64 V from 200 us,
* each step with a 1 us edge. RANGE is driven from the tag side through 10 kohm with a
* 100 ns edge: 0 until 155 us, then at the VIN level. Code 1000, 0.5 uA load.
* vout_min_v: lowest VOUT from the first VIN step (150 us) to the end; t080_us says when VOUT
* first reached 0.80 V in series before it (a run whose VOUT never got there prints no
* vout_min_v, so the row has no figure). modes.dat is for make sim's plot. Every node,
* resampled every 10 ns (linearize), goes to modes_stress.dat: tools/stress.py (post) takes
* every sg13_lv device's largest terminal-pair voltage over the whole run, steps and range
* changes included (the project's row device_stress_modes, review D6).
.include benches/fixture_ip.spice
.include benches/code1000.spice
Vsrc   vsrc 0 PWL(0 0 1u 0.30 150u 0.30 151u 0.50 200u 0.50 201u 0.64)
Vrsel  rsel 0 PWL(0 0 155u 0 155.1u 0.50 200u 0.50 201u 0.64)
Rrange range rsel 10k
.param iload = 0.5u
.include benches/load.spice
.tran 10n 250u
.control
set wr_singlescale
set wr_vecnames
run
let vout = v(vout)
let vpin = v(vinp)
let ser_h = v(xvp.ser_h)
let par_h = v(xvp.par_h)
wrdata modes.dat vout vpin ser_h par_h
let t080 = 1
meas tran t080 when v(vout)=0.80 rise=1
let t080_us = t080 * 1e6
echo "t080_us = $&t080_us"
if t080 < 150e-6
  meas tran m_vout_min_v min v(vout) from=150u to=250u
  echo "vout_min_v = $&m_vout_min_v"
end
meas tran m_vout_end_v avg v(vout) from=230u to=250u
echo "vout_end_v = $&m_vout_end_v"
meas tran m_vout_peak_v max v(vout) from=150u to=250u
echo "vout_peak_v = $&m_vout_peak_v"
linearize
wrdata modes_stress.dat all
.endc
.end
