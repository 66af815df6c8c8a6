* The schematic form of a core (a stage subcircuit inside): the model bench refuses it,
* since it reads the flat extracted core.
.subckt vp_pump_core VIN VOUT GND P1 P2 SER_H PAR_H
XS1 VIN VIN X1A X1B O1A O1B P2 P1 X2A X2B X2B X2A P1 P2 GND GND vp_stage
XCXA AUXA P1 cap_cmim w=44.7u l=44.7u
.ends vp_pump_core
