* vp_monitor: VOUT detector for the shunt limiter, supplied from VOUT alone (sg13_lv, kit diode).
* DET rises toward VOUT as VOUT passes the trip; the code TRIM3..TRIM0 sets the trip, not
* monotonically (Trim, below).
*
* Sensing (inverter-based sensing with gate-grounded current limiters, after "Design of Ultra
* Low Voltage, High Efficiency CMOS Radio Frequency Energy Harvesting System", sec. 5.2.2,
* made a current comparison so that no inverter threshold enters the trip):
* - a sensing stack from VOUT to GND: three diode-connected PMOS, one p+/n-well junction
*   diode and one diode-connected NMOS. Its current Is(VOUT) grows about e-fold per 0.19 V;
* - a PMOS mirror of the stack's top device copies Is into node Z;
* - a gate-grounded NMOS reference (a base unit plus four units, binary in W/L, switched in
*   by the TRIM pins) sinks Iref from Z. Z swings from GND to VOUT as Is crosses Iref.
* Trip: Is(Vtrip) = Iref(code). Both currents are sub-threshold currents of the same kit, so
* process corners move them together; with temperature the MOS diodes' current and the
* leakage reference grow together and the junction's falling drop closes the rest. DC sweeps
* of this stack (code 1000 widths) gave 1.171 / 1.176 / 1.186 V at tt 0 / 27 / 70 C before the
* reference was resized for 1.10 V.
* Trim: Vtrip moves about 0.19 V x ln(Iref), Iref being the sum of the units' leakages. The
* units were sized binary in W/L, but a narrow device's leakage does not scale with W/L:
* the bit-0 unit (0.15 um x 1.5 um) moves the trip 0.95x as far as the bit-1 unit
* (0.2 um x 1 um) at tt, 1.2x at ff and 0.3x at ss. So the trip is not monotonic in the
* code at tt and ff: at tt 0001/0010 (and 0101/0110, 1001/1010, 1101/1110) trip within a
* few mV of each other, and the steps 0011->0100, 0111->1000, 1011->1100 go down; at ff
* those steps and 0001->0010, 0101->0110, 1001->1010, 1101->1110 go down. Static trips at
* 27 C with the corners' models (review_mon_codes, schematic): tt 1.004 V at 0000, 1.115 V
* at 1000, 1.182 V at 1111, adjacent steps -7.6 to +39.7 mV; ff 1.057 to 1.260 V, steps
* -67.6 to +87.3 mV; ss 0.900 to 1.081 V, steps +2.7 to +35.6 mV (rising at every code).
* Speed: a 6 fF capacitor from VOUT to Z carries fast VOUT moves straight to Z, so the shunt
* answers a pump overshoot within the inverters' delay; it is small enough that a start-up
* ramp (a few mV/us x 6 fF, tens of pA) does not lift Z against the reference.
* Ramps: at ss 0 C the stack runs at pA and its nodes would lag a ramp by far more than its
* period; the 13.5 fF from VOUT to N1 makes the mirror's gate follow VOUT, so a ramp does not
* read as a trip.
* Output: two inverters from Z to DET. Below the trip Z is at GND and DET at GND; the
* inverters then carry leakage only.
.subckt vp_monitor VOUT GND TRIM3 TRIM2 TRIM1 TRIM0 DET
* ---- sensing stack (separate instances; each PMOS body on its own source, own n-well)
XS1 N1 N1 VOUT VOUT sg13_lv_pmos w=0.5u l=1u    ; stack PMOS 1: 0.5/1 keeps Is near 1 nA at the trip (tt)
XS2 N2 N2 N1 N1 sg13_lv_pmos w=0.5u l=1u        ; stack PMOS 2
XS3 N3 N3 N2 N2 sg13_lv_pmos w=0.5u l=1u        ; stack PMOS 3
XD4 N3 N3 N3 N4 sg13_lv_pmos w=1u l=0.13u      ; junction: the p+ source/drain to n-well diode of a shorted PMOS (n-well = N4),
*                                                 ~0.5 V at 1 nA, falls ~1 mV/K (temperature balance); the PSP junction
*                                                 model, where the kit's dpantenna stopped a transient (timestep too small)
XS5 N4 N4 GND GND sg13_lv_nmos w=1u l=1u        ; stack NMOS diode at the foot
* ---- mirror of the stack current into the comparison node Z
XM1 Z N1 VOUT VOUT sg13_lv_pmos w=0.5u l=1u     ; 1:1 copy of stack PMOS 1 (same size, same orientation)
XCN VOUT N1 cap_cmim w=3u l=3u                  ; 13.5 fF: N1 follows VOUT on ramps, so the mirror's Vsg stays at its DC value
XCF VOUT Z cap_cmim w=2u l=2u                   ; 6 fF feed-forward from VOUT to Z
* ---- reference sink at Z: base unit + trim units binary in W/L (gate, source, body at GND)
XR0 Z GND GND GND sg13_lv_nmos w=0.67u l=1u     ; base unit: code 0000 trip 1.004 V (tt 27 C)
XR1 Z TRIM0 R1 GND sg13_lv_nmos w=0.5u l=0.13u  ; switch for bit 0 (on with TRIM0 at VOUT)
XU1 R1 GND GND GND sg13_lv_nmos w=0.15u l=1.5u  ; bit 0 unit: half of bit 1 in W/L, not in leakage (Trim, above)
XR2 Z TRIM1 R2 GND sg13_lv_nmos w=0.5u l=0.13u  ; switch for bit 1
XU2 R2 GND GND GND sg13_lv_nmos w=0.2u l=1u     ; bit 1 unit
XR3 Z TRIM2 R3 GND sg13_lv_nmos w=0.5u l=0.13u  ; switch for bit 2
XU3 R3 GND GND GND sg13_lv_nmos w=0.4u l=1u     ; bit 2 unit
XR4 Z TRIM3 R4 GND sg13_lv_nmos w=0.5u l=0.13u  ; switch for bit 3
XU4 R4 GND GND GND sg13_lv_nmos w=0.8u l=1u     ; bit 3 unit (code 1000: 1.47 um in all, 1.115 V at tt 27 C)
* ---- output inverters
XA1 Y Z GND GND sg13_lv_nmos w=0.3u l=0.5u      ; first inverter: small, so Z's capacitance stays a few fF
XA2 Y Z VOUT VOUT sg13_lv_pmos w=0.3u l=0.5u    ; first inverter pull-up
XB1 DET Y GND GND sg13_lv_nmos w=0.5u l=0.13u   ; output inverter: drives the shunt gates (~5 fF)
XB2 DET Y VOUT VOUT sg13_lv_pmos w=1u l=0.13u   ; output inverter pull-up, 2x for a fast rising DET
* ---- estimated wire loads (short local wiring inside a ~20 um x 20 um block)
XWZ Z GND cparasitic c=1f
XWY Y GND cparasitic c=1f
XWN1 N1 GND cparasitic c=1f
.ends vp_monitor
