* CANDIDATE, NOT IN THE PRODUCT: the clock driver with bootstrapped final PMOS gates (second
* attempt of review E1), kept as the starting point of the next attempt (docs/design-notes.md,
* "Clock driver: bootstrapped final gates"). No configuration, bench or top level uses this
* file; the product's driver is netlist/vp_clkdrv.spice. Open here: P1 does not rise at
* 0.26 V ss 0 C, and PCE at 0.50 V tt falls to 53.1 %.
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
* section 4.2.5 b). Each NAND drives two inverters (B, K) and the final stage.
* Final stage (review E1): the NMOS gate is K (0..VIN); the PMOS gate G is bootstrapped
* below GND: a capacitor CB charged to VIN while the phase is low (K at VIN, its other
* plate M at GND) is joined to G as the phase turns on and then kicked down by K's fall,
* so G swings VIN .. -0.18 V at 0.30 V ss 0 C (review_clkdrv, extracted core): the final
* PMOS, half the landed width, is 5.5 kohm there against the landed 35 kohm. All the logic
* stays on VIN: no boosted rail has to start first. Open: at 0.26 V ss 0 C the VIN-level
* logic from OSC to the phases outlasts OSC's half period and P1 does not rise
* (docs/design-notes.md, "Clock driver: bootstrapped final gates").
* Route not taken: CB straight from the predriver node to G with G clamped at VIN while
* the phase is low moves G only from VIN to (1 - k) VIN, never below GND; G has to be at
* GND, not VIN, when the kick comes, hence the separate plate M.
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
* Wire loads: internal gate nets about 1-2 fF (10-20 um of metal); the K nets about
* 50 fF (a run along the final devices plus CB's bottom-plate stray, about 5 % of CB);
* the phase outputs carry the pump core's stray in the benches, not here.

.subckt vp_clkdrv_bootstrap VIN GND OSC P1 P2

* --- input inverters: OSCB = not OSC, OSCD = OSC again (small at the OSC pin) ---
* The oscillator's 4 um output PMOS lifts OSC slowly at 0.26 V ss 0 C (about 1 us with the
* NAND's 12 um PMOS on OSC as well), so OSC sees only this inverter: NMOS at L 1 um for
* the low threshold at ss 0 C, PMOS 3x wider. OSCD, one stage later, feeds A1: P1's window
* (OSCD high and F2 high) then ends one stage after OSC falls, which leaves room for the
* OSC -> P2 fall -> F2 path at 0.26 V; MND is 1 um / 4 um so that OSCD falls late
* (about 0.7 us after OSC at 0.26 V ss 0 C; a few ns at 0.64 V).
XMPI OSCB OSC VIN NWD sg13_lv_pmos w=6u l=0.3u ng=2
XMNI OSCB OSC GND GND sg13_lv_nmos w=4u l=1u
XMPD OSCD OSCB VIN NWD sg13_lv_pmos w=12u l=0.3u ng=4
XMND OSCD OSCB GND GND sg13_lv_nmos w=1u l=4u
XCOSCB OSCB GND cparasitic c=2f
XCOSCD OSCD GND cparasitic c=2f

* --- feedback sensors: F1 = not P1, F2 = not P2 (small, at the phase nodes) ---
* PMOS 12 um (was 6 um): F2's rise is one of the weak rises between OSC and P1's rise
XMPF1 F1 P1 VIN NWD sg13_lv_pmos w=12u l=0.3u ng=4
XMNF1 F1 P1 GND GND sg13_lv_nmos w=1u l=1u
XMPF2 F2 P2 VIN NWD sg13_lv_pmos w=12u l=0.3u ng=4
XMNF2 F2 P2 GND GND sg13_lv_nmos w=1u l=1u
XCF1 F1 GND cparasitic c=2f
XCF2 F2 GND cparasitic c=2f

* --- NAND gates: A1 = nand(OSCD, F2), A2 = nand(OSCB, F1) ---
* series NMOS 4 um / 1 um each (two in series: twice the single width);
* parallel PMOS 12 um / 0.3 um each (6 um: A2 rose in 0.6 us at 0.26 V ss 0 C)
XMPA1 A1 OSCD VIN NWD sg13_lv_pmos w=12u l=0.3u ng=4
XMPB1 A1 F2 VIN NWD sg13_lv_pmos w=12u l=0.3u ng=4
XMNA1 A1 OSCD Y1 GND sg13_lv_nmos w=4u l=1u
XMNB1 Y1 F2 GND GND sg13_lv_nmos w=4u l=1u
XMPA2 A2 OSCB VIN NWD sg13_lv_pmos w=12u l=0.3u ng=4
XMPB2 A2 F1 VIN NWD sg13_lv_pmos w=12u l=0.3u ng=4
XMNA2 A2 OSCB Y2 GND sg13_lv_nmos w=4u l=1u
XMNB2 Y2 F1 GND GND sg13_lv_nmos w=4u l=1u
XCA1 A1 GND cparasitic c=2f
XCA2 A2 GND cparasitic c=2f

* --- taper, phase 1: A1 -> B1 -> K1 -> P1, final PMOS gate G1 bootstrapped ---
* I1: 32 um / 0.3 um PMOS in NWD (B1 also drives MGS1 and MPC1; its rise is the last weak
*   rise before P1's), NMOS 8 um / 0.5 um
XMP11 B1 A1 VIN NWD sg13_lv_pmos w=32u l=0.3u ng=8
XMN11 B1 A1 GND GND sg13_lv_nmos w=8u l=0.5u ng=2
* I2: drives K1, the final NMOS gate and the kick plate of CB1 (about 1.1 pF in all):
*   NMOS 16 um / 0.5 um (K1's fall is the kick); PMOS 48 um / 0.3 um (K1's rise turns the
*   final NMOS on; with 32 um the final NMOS was 14 kohm at 0.30 V ss 0 C, scratch run)
XMP12 K1 B1 VIN NWD sg13_lv_pmos w=48u l=0.3u ng=12
XMN12 K1 B1 GND GND sg13_lv_nmos w=16u l=0.5u ng=4
* final PMOS 80 um / 0.3 um in NWD, gate G1 (half the landed 160 um: the kicked gate gives
*   it 30-100x the current per um at 0.26-0.30 V, and G1's charge is gate power)
XMP13 P1 G1 VIN NWD sg13_lv_pmos w=80u l=0.3u ng=16
* final NMOS 48 um / 0.5 um (L 0.5 um: most current per gate area at 0.26-0.30 V ss 0 C),
*   gate on K1
XMN13 P1 K1 GND GND sg13_lv_nmos w=48u l=0.5u ng=12
* bootstrap of G1: CB1 holds VIN while P1 is low (K1 at VIN, its other plate M1 held at
*   GND by MGM1, gated by K1). When B1 rises, MGS1 joins M1 to G1 (G1 shares CB1's charge
*   and falls to about 0.13 VIN at once, MGM1 pulls the pair to GND); then K1 falls, MGM1
*   opens and CB1 kicks G1 and M1 below GND (-0.18 V at 0.30 V ss 0 C, about -0.6 VIN).
*   A first cut with CB1 straight on G1 and a series NMOS pull-down (G1 to GND before the
*   kick) only reached +0.04 V at 0.30 V ss 0 C: K1 fell before the weak
*   pull-down had moved G1. MGM1 leaks from GND into M1 once M1 is below GND by more than
*   its threshold, which clips the kicked level at high VIN. 8 um / 0.5 um each.
XMGS1 G1 B1 M1 GND sg13_lv_nmos w=8u l=0.5u ng=2
XMGM1 M1 K1 GND GND sg13_lv_nmos w=8u l=0.5u ng=2
* CB1 cap_cmim 24 um x 24 um (0.86 pF); bottom plate on the driven node K1
XCB1 M1 K1 cap_cmim w=24u l=24u
* clamps of G1 to VIN: MPC1 while B1 is low (16 um / 0.3 um in NWD; the kick up of K1
*   takes G1 from -k VIN back to about GND, MPC1 the rest); MPX1 gated by the other
*   phase's kicked gate G2, so G1 is held at VIN hard while P2 is on (16 um / 0.3 um)
XMPC1 G1 B1 VIN NWD sg13_lv_pmos w=16u l=0.3u ng=4
XMPX1 G1 G2 VIN NWD sg13_lv_pmos w=16u l=0.3u ng=4
XCWB1 B1 GND cparasitic c=3f
XCWK1 K1 GND cparasitic c=50f
XCWG1 G1 GND cparasitic c=10f
XCWM1 M1 GND cparasitic c=5f

* --- taper, phase 2: A2 -> B2 -> K2 -> P2 (same sizes) ---
XMP21 B2 A2 VIN NWD sg13_lv_pmos w=32u l=0.3u ng=8
XMN21 B2 A2 GND GND sg13_lv_nmos w=8u l=0.5u ng=2
XMP22 K2 B2 VIN NWD sg13_lv_pmos w=48u l=0.3u ng=12
XMN22 K2 B2 GND GND sg13_lv_nmos w=16u l=0.5u ng=4
XMP23 P2 G2 VIN NWD sg13_lv_pmos w=80u l=0.3u ng=16
XMN23 P2 K2 GND GND sg13_lv_nmos w=48u l=0.5u ng=12
XMGS2 G2 B2 M2 GND sg13_lv_nmos w=8u l=0.5u ng=2
XMGM2 M2 K2 GND GND sg13_lv_nmos w=8u l=0.5u ng=2
XCB2 M2 K2 cap_cmim w=24u l=24u
XMPC2 G2 B2 VIN NWD sg13_lv_pmos w=16u l=0.3u ng=4
XMPX2 G2 G1 VIN NWD sg13_lv_pmos w=16u l=0.3u ng=4
XCWB2 B2 GND cparasitic c=3f
XCWK2 K2 GND cparasitic c=50f
XCWG2 G2 GND cparasitic c=10f
XCWM2 M2 GND cparasitic c=5f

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

.ends vp_clkdrv_bootstrap
