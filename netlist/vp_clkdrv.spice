* vp_clkdrv: non-overlapping two-phase pump clock driver for velvet-pump.
*
* Ports: VIN (supply, 0.26-0.64 V), GND, OSC (from vp_osc, 0..VIN),
* P1, P2 (phases, 0..VIN; each drives about 40-45 pF of cap_cmim bottom
* plates plus about 4 pF of stray).
*
* Topology. A cross-coupled NAND pair sets the dead time: P1 = OSC and not P2,
* P2 = not OSC and not P1, where "not P2" / "not P1" are sensed at the final
* phase nodes by small inverters, so a phase rises only after the other
* has fallen, at every corner (non-overlap generator after "Design of Ultra
* Low Voltage, High Efficiency CMOS Radio Frequency Energy Harvesting System",
* section 4.2.5 b). Each NAND drives three inverters tapered about 4x.
* The lv PMOS is 20-50x weaker per um than the NMOS at 0.26-0.30 V, so the
* PMOS of every gate sit in one n-well NWD that is forward body
* biased: NWD goes to GND through a diode-connected NMOS (MWD), and a diode from
* VIN (MWC) lifts it as the forward bias nears 0.4 V: about 0.25 V of forward bias at
* 0.26-0.30 V (5x more PMOS current), 0.35 V at 0.50 V tt, 0.41 V at 0.64 V ff_hot
* (review_clkdrv runs).
* The vertical PNP that a forward-biased source-well junction forms with the
* substrate is not in the kit's MOS model; its collector current (beta times
* the well current) is not simulated.
*
* Fingers: every device keeps W/ng <= 5 um. The kit's lv MOS model is not
* width-linear for wider single fingers (a 64 um / 0.3 um single-finger PMOS
* gave 2.7 nA at |Vgs| 0.3 V tt against 2.3 uA with ng = 8, DC run), which
* left the first cut's taper dead at 0.30 V.
*
* Wire loads: internal gate nets about 1-2 fF (10-20 um of metal); the I3
* input nets about 10 fF (a 100 um run along the wide final devices); the
* phase outputs carry the pump core's stray in the benches, not here.

.subckt vp_clkdrv VIN GND OSC P1 P2

* --- input inverter: OSCB ---
* NMOS at L 1 um for the low threshold at ss 0 C; PMOS 3x wider
XMPI OSCB OSC VIN NWD sg13_lv_pmos w=6u l=0.3u ng=2
XMNI OSCB OSC GND GND sg13_lv_nmos w=2u l=1u
XCOSCB OSCB GND cparasitic c=2f

* --- feedback sensors: F1 = not P1, F2 = not P2 (small, at the phase nodes) ---
XMPF1 F1 P1 VIN NWD sg13_lv_pmos w=6u l=0.3u ng=2
XMNF1 F1 P1 GND GND sg13_lv_nmos w=1u l=1u
XMPF2 F2 P2 VIN NWD sg13_lv_pmos w=6u l=0.3u ng=2
XMNF2 F2 P2 GND GND sg13_lv_nmos w=1u l=1u
XCF1 F1 GND cparasitic c=2f
XCF2 F2 GND cparasitic c=2f

* --- NAND gates: A1 = nand(OSC, F2), A2 = nand(OSCB, F1) ---
* series NMOS 4 um / 1 um each (two in series: twice the single width);
* parallel PMOS 6 um / 0.3 um each
XMPA1 A1 OSC VIN NWD sg13_lv_pmos w=6u l=0.3u ng=2
XMPB1 A1 F2 VIN NWD sg13_lv_pmos w=6u l=0.3u ng=2
XMNA1 A1 OSC Y1 GND sg13_lv_nmos w=4u l=1u
XMNB1 Y1 F2 GND GND sg13_lv_nmos w=4u l=1u
XMPA2 A2 OSCB VIN NWD sg13_lv_pmos w=6u l=0.3u ng=2
XMPB2 A2 F1 VIN NWD sg13_lv_pmos w=6u l=0.3u ng=2
XMNA2 A2 OSCB Y2 GND sg13_lv_nmos w=4u l=1u
XMNB2 Y2 F1 GND GND sg13_lv_nmos w=4u l=1u
XCA1 A1 GND cparasitic c=2f
XCA2 A2 GND cparasitic c=2f

* --- taper, phase 1: A1 -> B1 -> C1 -> P1 ---
* I1: 16 um / 0.3 um PMOS in NWD (on VIN it could not lift B1 past 0.15 V
*   at 0.30 V tt), 4 um / 0.5 um NMOS
XMP11 B1 A1 VIN NWD sg13_lv_pmos w=16u l=0.3u ng=4
XMN11 B1 A1 GND GND sg13_lv_nmos w=4u l=0.5u
* I2: 4x I1; PMOS in the forward-biased well NWD
XMP12 C1 B1 VIN NWD sg13_lv_pmos w=64u l=0.3u ng=16
XMN12 C1 B1 GND GND sg13_lv_nmos w=10u l=0.5u ng=2
* I3 (final): PMOS 160 um / 0.3 um in NWD: it sets the rising edge into the
*   pump load (about 18 ns 10-90 % at 0.30 V tt with the pump core, scratch run).
*   NMOS 40 um / 0.5 um: L 0.5 um gives the most current per gate area at
*   0.26-0.30 V ss 0 C. On-resistance at ss 0 C is a hand estimate only, not
*   yet run; at 0.26 V ss 0 C this PMOS cannot meet 10 kohm (about 4 nA/um).
XMP13 P1 C1 VIN NWD sg13_lv_pmos w=160u l=0.3u ng=32
XMN13 P1 C1 GND GND sg13_lv_nmos w=40u l=0.5u ng=8
XCB1 B1 GND cparasitic c=3f
XCC1 C1 GND cparasitic c=10f

* --- taper, phase 2: A2 -> B2 -> C2 -> P2 (same sizes) ---
XMP21 B2 A2 VIN NWD sg13_lv_pmos w=16u l=0.3u ng=4
XMN21 B2 A2 GND GND sg13_lv_nmos w=4u l=0.5u
XMP22 C2 B2 VIN NWD sg13_lv_pmos w=64u l=0.3u ng=16
XMN22 C2 B2 GND GND sg13_lv_nmos w=10u l=0.5u ng=2
XMP23 P2 C2 VIN NWD sg13_lv_pmos w=160u l=0.3u ng=32
XMN23 P2 C2 GND GND sg13_lv_nmos w=40u l=0.5u ng=8
XCB2 B2 GND cparasitic c=3f
XCC2 C2 GND cparasitic c=10f

* --- well bias for the wide PMOS: NWD to GND through a diode NMOS ---
* MWD 16 um / 1 um (was 1 um): the wells' capacitance, pumped by the switching drains,
* held NWD 0.13-0.17 V above GND at 0.26-0.30 V ss 0 C (review_clkdrv), and P1's path
* through the gate pair (three weak PMOS rises in a row: F2, B1, P1) then never finished
* within OSC's half period: P1 stayed at GND while P2 toggled (ss_cold 0.30 V, whole IP
* from cold and the block bench alike). With 16 um the forward bias there is 0.25 V and
* both phases swing (block bench, VOUT held at 0 V: P1 0.26 V, P2 0.28 V high).
* MWC 1 um / 0.13 um: diode from VIN (the high-threshold length) that lifts NWD as the
* forward bias nears 0.4 V at high VIN: 0.41 V at 0.64 V ff_hot (0.425 V with the 1 um
* MWD and no MWC), 0.35 V at 0.50 V tt, 0.25 V at 0.30 V tt (block bench). With MWC but
* the 1 um MWD the bias at 0.30 V tt fell to 0.21 V and low_range at tt to 0.832 V.
XMWD NWD NWD GND GND sg13_lv_nmos w=16u l=1u ng=4
XMWC VIN VIN NWD GND sg13_lv_nmos w=1u l=0.13u

.ends vp_clkdrv
