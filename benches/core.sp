core: the pump core alone in parallel, VIN 0.50 V, VOUT held at 1.00 V (row core_parallel_iout)
* The core (vp_pump_core) with SER_H and PAR_H tied to VOUT through 10 kohm (parallel:
* Sa open, Sb and Sc closed, S2's upper tap on the aux line, S3's lower tap on the clock);
* VIN (at.vdd = 0.50) through 1 kohm; two-phase clocks of 0 to VIN at 1.5 MHz with 10 ns
* edges and 20 ns dead time, each through 2 kohm (the bench's tester, outside the IP);
* VOUT on 100 pF, held at 1.00 V by a source behind 100 ohm from the start.
* iout_ua: mean current into the holding source over 30-40 us (15 whole periods), in
* steady state; vin_ua: mean current into the core's VIN pin over the same window.
* Per-chain currents are not printed here: the PSP [ids] of a core device is not its
* terminal current (0 V sources put into a scratch copy of the schematic read 0.98 uA
* where [ids] read 6.1 uA, tt), and the drawn core's extracted netlist renumbers devices.
.param fclk = 1.5e6
.param tper = {1/fclk}
Vsrc  vsrc 0 {vdd}
Rsrc  vsrc vinp 1k
Vp1   p1s 0 PULSE(0 {vdd} 20n 10n 10n {tper/2-40n} {tper})
Vp2   p2s 0 PULSE(0 {vdd} {tper/2+20n} 10n 10n {tper/2-40n} {tper})
Rp1   p1s p1 2k
Rp2   p2s p2 2k
Rser  ser vout 10k
Rpar  par vout 10k
Xc    vinp vout 0 p1 p2 ser par vp_pump_core
Cload vout 0 100p
Rhold vout hold 100
Vhold hold 0 1.00
.save v(vout) v(vinp) v(vsrc) i(vhold)
.tran 10n 40u
.control
run
let iin = (v(vsrc) - v(vinp)) / 1k
meas tran m_iout avg i(vhold) from=30u to=40u
meas tran m_iin avg iin from=30u to=40u
let iout_ua = m_iout * 1e6
let vin_ua = m_iin * 1e6
echo "iout_ua = $&iout_ua"
echo "vin_ua = $&vin_ua"
.endc
.end
