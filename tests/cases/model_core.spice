* A flat two-stage pump core for the tests of tools/model.py (not a circuit of the IP):
* stage nodes xa, xb (first stage) and ya, yb (second stage), each 2 x 10 um x 10 um of
* cap_cmim to its phase; an aux node with a smaller capacitor, left out of the stages.
.subckt vp_pump_core VIN VOUT GND P1 P2 SER_H PAR_H
Xc1 xa P1 cap_cmim w=10u l=10u m=2
Xc2 xb P2 cap_cmim w=10u l=10u m=2
Xc3 ya P2 cap_cmim w=10u l=10u
+ m=2
Xc4 P1 yb cap_cmim l=10u w=10u m=2
Xaux auxa P1 cap_cmim w=5u l=5u
* wiring: xa 3 fF to GND and 2 fF to the other phase (stray), 1 fF to its own phase (pump)
Cw1 xa GND 3f
Cw2 xa P1 1f
Cw3 P2 xa 2e-15
Cw4 GND P1 50f
Cw5 xb GND 4f
Cw6 P2 VOUT 7f
* an NMOS drain on xa (1 pm2, 4 um), a PMOS gate on xb (2 um x 0.5 um), its source on ya (2 pm2)
X1 xa g1 VIN GND sg13_lv_nmos w=1u l=1u ad=1p pd=4u as=1p ps=4u
X2 o1 xb ya o1 sg13_lv_pmos w=2u l=0.5u ad=1p pd=4u as=2p ps=6u
.ends vp_pump_core
