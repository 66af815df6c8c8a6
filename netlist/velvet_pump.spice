* velvet_pump: the top level of the cold-start charge pump IP (IHP SG13G2).
* Wires the six leaf blocks and holds the VIN decoupling. Benches .include this file;
* signoff supplies the leaf cells (vp_osc vp_clkdrv vp_levelshift vp_pump_core vp_monitor
* vp_limiter), so nothing here includes them.
*
* Pins: VIN (rectifier output, 0.26-0.64 V), VOUT (bounded 1.10 V rail), GND,
*       RANGE (static, VIN-referred: 0 = series for 0.26-0.40 V, VIN = parallel for 0.40-0.64 V),
*       TRIM3..TRIM0 (static, VOUT-referred threshold code, TRIM3 the MSB; 1000 = design centre).
.subckt velvet_pump VIN VOUT GND RANGE TRIM3 TRIM2 TRIM1 TRIM0
Xosc  VIN GND RANGE OSC vp_osc
Xdrv  VIN GND OSC P1 P2 vp_clkdrv
Xls   VIN VOUT GND RANGE SER_H PAR_H vp_levelshift
Xcore VIN VOUT GND P1 P2 SER_H PAR_H vp_pump_core
Xmon  VOUT GND TRIM3 TRIM2 TRIM1 TRIM0 DET vp_monitor
Xlim  VOUT GND DET vp_limiter
* VIN decoupling: the 1 kohm source cannot supply the clock-edge charge (review C2).
* A half-period at 0.50 V, 5 uA out in parallel draws about (N+1) x 5 uA / (2 f) = 2.5 pC;
* 4 x 25 pF keeps the pin ripple near 25 mV pp (budget 30 mV). Four units so the drawn
* core's floorplan can place them beside the pump caps. Bottom plate (MINUS) to GND.
XCdec1 VIN GND cap_cmim w=129u l=129u
XCdec2 VIN GND cap_cmim w=129u l=129u
XCdec3 VIN GND cap_cmim w=129u l=129u
XCdec4 VIN GND cap_cmim w=129u l=129u
* MOS decoupling under the four MIM plates (review C2: 54.5 mV pp at 0.50 V tt with the MIM
* plates alone): PMOS in accumulation, gate on VIN, source, drain and n-well on GND, which
* keeps about 2.6 fF/um2 down to 0.26 V at ss 0 C (an NMOS with its gate on VIN is depleted
* there: 0.06 pF per 1000 um2) and leaks about 11 pA per 1000 um2. 4 x 15,000 um2, one under
* each 16,641 um2 plate: about 160 pF at 0.26 V, 195 pF at 0.50 V (4 x 10,000 um2 left
* 30.9 mV pp at 0.50 V tt, sim high_range tt).
XCmos1 GND VIN GND GND sg13_lv_pmos w=1500u l=10u ng=150
XCmos2 GND VIN GND GND sg13_lv_pmos w=1500u l=10u ng=150
XCmos3 GND VIN GND GND sg13_lv_pmos w=1500u l=10u ng=150
XCmos4 GND VIN GND GND sg13_lv_pmos w=1500u l=10u ng=150
* Estimated wire loads between blocks (kit cparasitic; about 0.1 fF/um of Metal2 at the
* lengths a 0.3 mm x 0.3 mm floorplan gives).
XwOSC   OSC   GND cparasitic c=10f
XwSER   SER_H GND cparasitic c=20f
XwPAR   PAR_H GND cparasitic c=20f
XwDET   DET   GND cparasitic c=5f
XwP1    P1    GND cparasitic c=60f
XwP2    P2    GND cparasitic c=60f
.ends velvet_pump
