* The IP for the stress benches (stress, stress_series): VIN 0.64 V (the rows' at.vdd)
* rising from 0 V in 1 us, so every node starts at 0 V (a start-up, which is what these
* rows scan); the top code 1111 (the highest threshold, VOUT up to 1.25 V) and 0.2 uA.
* The deck adds the RANGE strap and its control section.
.include benches/fixture_ip.spice
Vsrc   vsrc 0 PWL(0 0 1u {vdd})
.param iload = 0.2u
.include benches/load.spice
Rtrim3 trim3 vout 10k
Rtrim2 trim2 vout 10k
Rtrim1 trim1 vout 10k
Rtrim0 trim0 vout 10k
