* vp_limiter: shunt from VOUT to GND driven by DET (sg13_lv only).
* Two stacked short-L NMOS: short L keeps the high threshold of this kit (long L leaks more
* per square), and the stack cuts the Vgs = 0 leakage (the middle node rises a little and
* body-biases the upper device). DET is held at GND by the monitor's output inverter below
* the trip. With DET at VOUT the pair sinks a few hundred uA, above the pump's largest
* surplus (~65 uA at 0.64 V ff 70 C) but small enough that a late turn-off does not pull
* VOUT down far in one detector delay.
.subckt vp_limiter VOUT GND DET
XSH1 VOUT DET S1 GND sg13_lv_nmos w=1u l=0.13u  ; upper shunt device; the pair splits VOUT (<= 1.25 V)
XSH2 S1 DET GND GND sg13_lv_nmos w=1u l=0.13u   ; lower shunt device
XWS S1 GND cparasitic c=1f                      ; stack middle node, a few um of metal
.ends vp_limiter
