* vp_limiter: shunt from VOUT to GND driven by DET (sg13_lv only).
* Two stacked short-L NMOS: short L keeps the high threshold of this kit (long L leaks more
* per square), and the stack cuts the Vgs = 0 leakage (the middle node rises a little and
* body-biases the upper device). DET is held at GND by the monitor's output inverter below
* the trip. With DET at VOUT the pair sinks a few hundred uA, above the pump's largest
* surplus (~65 uA at 0.64 V ff 70 C) but small enough that a late turn-off does not pull
* VOUT down far in one detector delay.
* DC, VOUT = DET = 1.16 V: 220 / 192 / 160 uA at ff 70 / tt 27 / ss 0 C; DET = 0.6 V: 20 / 9 /
* 3.5 uA; DET = 0, VOUT = 1.00 V: 0.21 nA at ff 70 C (block op runs, schematic). The
* monitor drives DET proportionally (its slope path and fast output stage): in the 1.8 V /
* 10 kohm stand-in the shunt takes the 65 uA surplus within about 20 mV of the trip.
.subckt vp_limiter VOUT GND DET
XSH1 VOUT DET S1 GND sg13_lv_nmos w=1u l=0.13u  ; upper shunt device; the pair splits VOUT (<= 1.25 V)
XSH2 S1 DET GND GND sg13_lv_nmos w=1u l=0.13u   ; lower shunt device
XWS S1 GND cparasitic c=1f                      ; stack middle node, a few um of metal
.ends vp_limiter
