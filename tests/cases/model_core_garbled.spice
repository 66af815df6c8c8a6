* A core whose capacitor width is not a number.
.subckt vp_pump_core VIN VOUT GND P1 P2 SER_H PAR_H
Xc1 xa P1 cap_cmim w=ten l=10u m=2
Xc2 xb P2 cap_cmim w=10u l=10u m=2
.ends vp_pump_core
