* CANDIDATE, NOT IN THE PRODUCT: the clock driver's third design (every heavy edge a
* capacitive kick), kept as the starting point of its next attempt (docs/design-notes.md,
* "Clock generation for the bottom of the window (third design)"). No configuration, bench
* or top level uses this file; the product's driver is netlist/vp_clkdrv.spice. It was run
* with vp_osc's output inverter B2 at 12 um / 3 um (PMOS, ng=3) and 3 um / 1 um (NMOS) in
* place of 4 / 1.5 um, which it needs to swing OSC at 0.26 V ss 0 C. Not taken: in the
* sign-off run V1 a 0 C trim check at ff (0.64 V) and the model bench's ss_cold block run
* stopped on "timestep too small" at the VIN pin (its sub-ns falls, review E4), and the
* model's agreement at tt fell to 7.3 % (design notes).
* vp_clkdrv: non-overlapping two-phase pump clock driver for velvet-pump (third design).
*
* Ports: VIN (supply, 0.26-0.64 V), GND, OSC (from vp_osc, 0..VIN),
* P1, P2 (phases, 0..VIN; each drives about 40-45 pF of cap_cmim bottom
* plates plus about 4 pF of stray).
*
* Why this design. At 0.26 V ss 0 C an lv PMOS driven 0..VIN gives about 1-5 nA/um and an
* NMOS at L 0.5-1 um 25-44 nA/um, so every VIN-level rise into a heavy node takes about
* 1 us, and the earlier drivers' chain of nine VIN-level gates from OSC to a phase's kick
* (four of them weak PMOS rises) outlasted OSC's half period (docs/design-notes.md, "Clock
* driver: bootstrapped final gates"). Here every heavy edge is a falling kick:
* - phase rise: the final PMOS gate Gk is bootstrapped below GND (plate-M scheme of the
*   second attempt: CBk charged to VIN while the phase is low, its plate Mk joined to Gk as
*   the phase turns on, then Kk falls and kicks both below GND);
* - phase fall: the final NMOS gate Kk (also CBk's plate) is pulled up by MKPk, a PMOS whose
*   own gate Hk is bootstrapped below GND the same way by a small capacitor CHk; Hk also
*   gates MPCk, which clamps Gk to VIN, so the final PMOS turns off as the final NMOS
*   turns on, both strongly;
* - non-overlap: ONk = NOR(OFFk, Pj) senses the other phase itself, so a phase turns on
*   only once the other has fallen, with one VIN-level PMOS rise (the NOR's series pair)
*   between the other phase's fall and this phase's kick; the turn-off is started by the
*   clock edge (OFF2 = OSC, OFF1 = OSCB one inverter later) through NMOS only.
* Option (A) of the brief with the ring's taps replaced by this sensed NOR: a tap spacing
* gives a dead time that no device ratio guarantees over corner and VIN; the NOR does, at
* the cost of its one PMOS rise. Option (B) (drivers fed from VOUT) helps only once VOUT
* exists and does nothing for a start from cold at 0.26-0.30 V.
* From OSC's edge to the next phase's rise: OFFj rises, Lj falls (NMOS), Hj is kicked,
* Kj rises (kicked PMOS), Pj falls (NMOS), ONk rises (the one PMOS rise), Kk falls (NMOS),
* Gk is kicked, Pk rises: two capacitive kicks and one PMOS rise instead of nine gates.
*
* Results (review_clkdrv, extracted core): both phases above 90 % of VIN from 0.26 V ss 0 C
* up; final PMOS / NMOS 15.6 / 14.7 kohm at 0.26 V ss 0 C (budget 10: open), 2.2 / 4.6 kohm
* at 0.30 V, 0.18 / 0.12 kohm at 0.50 V tt; gate power 1.96 uW at 0.50 V tt; falls of
* 0.6-1.0 ns at 0.50-0.64 V (review E4's 10-20 ns: open). docs/design-notes.md, "Clock
* generation for the bottom of the window (third design)".
*
* Wells: the small logic PMOS (OSCB, L, NOR) sit in NWD, forward-biased (NWD to GND through
* the diode-connected MWD, lifted by the diode MWC from VIN as the bias nears 0.4 V, as in
* the landed driver); every PMOS whose gate is kicked, or whose drain is a kicked node,
* sits in a well on VIN: its gate drive needs no forward bias and a p+ drain below GND
* stays reverse-biased to its well. The vertical PNP of the forward-biased NWD junctions is
* not in the kit's MOS model; its collector current is not simulated.
*
* Fingers: every device keeps W/ng <= 5 um (the kit's lv model is not width-linear for wider
* single fingers).
*
* Wire loads: internal gate nets about 1-2 fF (10-20 um of metal); K nets about 50 fF (a run
* along the final devices plus CB's bottom-plate stray, about 5 % of CB), L nets 10 fF (CH's
* bottom plate); the phase outputs carry the pump core's stray in the benches, not here.

.subckt vp_clkdrv_kick VIN GND OSC P1 P2

* --- clock complement: OSCB = not OSC (OFF1) ---
* PMOS 36 um / 0.3 um in NWD (OSCB drives about 15 um2 of gates; P1's turn-off, and so P2's
* turn-on, waits on this rise: with 24 um P2 sat high only 0.229 V at 0.26 V ss 0 C,
* review_clkdrv), NMOS 8 um / 1 um
XMPI OSCB OSC VIN NWD sg13_lv_pmos w=36u l=0.3u ng=9
XMNI OSCB OSC GND GND sg13_lv_nmos w=8u l=1u ng=2
XCOSCB OSCB GND cparasitic c=3f

* === phase 1: OFF1 = OSCB, ON1 = NOR(OSCB, P2) ===
* --- ON1: series PMOS in NWD, 24 um (gate OSCB) and 36 um (gate P2, a stiff node) / 0.3 um:
*     their rise is the one VIN-level PMOS rise in the turn-on path; NMOS 4 um / 0.5 um
*     (ON1 falls as OSCB or P2 rises) ---
XMPN1A YN1 OSCB VIN NWD sg13_lv_pmos w=24u l=0.3u ng=6
XMPN1B ON1 P2 YN1 NWD sg13_lv_pmos w=36u l=0.3u ng=9
XMNN1A ON1 OSCB GND GND sg13_lv_nmos w=4u l=0.5u
XMNN1B ON1 P2 GND GND sg13_lv_nmos w=4u l=0.5u
XCON1 ON1 GND cparasitic c=5f
* --- L1 = not OFF1: plate of CH1; its fall is the turn-off kick (NMOS 8 um / 0.5 um), its
*     rise (PMOS 12 um / 0.3 um in NWD) recharges CH1 during the phase's on time (4 um:
*     L1 topped at 0.19 V at 0.26 V ss 0 C against its drain-to-NWD diode, and the kick
*     failed; with the PMOS gated by K1 instead of OSCB, L1 recharged too late) ---
XMPL1 L1 OSCB VIN NWD sg13_lv_pmos w=12u l=0.3u ng=3
XMNL1 L1 OSCB GND GND sg13_lv_nmos w=8u l=0.5u ng=2
XCL1 L1 GND cparasitic c=10f
* --- H1: gate of MKP1 (K1's pull-up) and MPC1 (G1's clamp), below GND while P1 is off ---
* CH1 cap_cmim 13 um x 13 um (0.25 pF, about 3x the gates on H1); plate Q1 held at GND by
* MQM1 (gate L1) while L1 is high; MQS1 joins Q1 to H1 as OFF1 rises, then L1 falls and
* kicks both below GND. MHC1 holds H1 at VIN while OFF1 is low; MHU1 (NMOS, gate ON1)
* lifts H1 from below GND at turn-on, as MKN1 starts to pull K1 down.
XCH1 Q1 L1 cap_cmim w=13u l=13u
XMQM1 Q1 L1 GND GND sg13_lv_nmos w=4u l=0.5u
XMQS1 H1 OSCB Q1 GND sg13_lv_nmos w=4u l=0.5u
XMHC1 H1 OSCB VIN VIN sg13_lv_pmos w=8u l=0.3u ng=2
XMHU1 VIN ON1 H1 GND sg13_lv_nmos w=4u l=0.5u
XCH1W H1 GND cparasitic c=3f
XCQ1W Q1 GND cparasitic c=2f
* --- K1: final NMOS gate and CB1's plate; MKP1 24 um / 0.3 um (gate H1, well VIN),
*     MKN1 16 um / 0.5 um (gate ON1: K1's fall kicks G1). A pull-down of ON1 gated by K1
*     (for a regenerative turn-off) locked both phases low: ON1 cannot rise while K1 is
*     high, and K1 falls only when ON1 rises (scratch, 0.30 V ss 0 C) ---
XMKP1 K1 H1 VIN VIN sg13_lv_pmos w=24u l=0.3u ng=6
XMKN1 K1 ON1 GND GND sg13_lv_nmos w=16u l=0.5u ng=4
* MKD1 and MGD1: VIN-level PMOS gated by L1, the turn-off without a kick (weak, but a
*     DC path: a missed kick leaves the phase on for ever otherwise)
XMKD1 K1 L1 VIN NWD sg13_lv_pmos w=8u l=0.3u ng=2
XMGD1 G1 L1 VIN VIN sg13_lv_pmos w=4u l=0.3u
XCK1W K1 GND cparasitic c=50f
* --- G1: final PMOS gate, bootstrapped below GND while P1 is on ---
* CB1 cap_cmim 22 um x 22 um (0.73 pF); M1 at GND through MGM1
* (gate K1) while K1 is high; MGS1 (gate ON1) joins M1 to G1; K1's fall kicks both.
* MPC1 (8 um / 0.3 um, gate H1) clamps G1 to VIN from the start of the turn-off on: its
* gate is below GND then, so the final PMOS turns off at once (a first cut lifted G1 with
* an NMOS from VIN gated by OFF1 and clamped it with PMOS gated by ON1 and by G2: more load
* on OSC and on ON1, and G1 only reached VIN - Vt until P2 turned on).
XCB1 M1 K1 cap_cmim w=22u l=22u
XMGM1 M1 K1 GND GND sg13_lv_nmos w=8u l=0.5u ng=2
XMGS1 G1 ON1 M1 GND sg13_lv_nmos w=8u l=0.5u ng=2
XMPC1 G1 H1 VIN VIN sg13_lv_pmos w=8u l=0.3u ng=2
XCG1W G1 GND cparasitic c=10f
XCM1W M1 GND cparasitic c=5f
* --- final stage: PMOS 96 um / 0.3 um (gate G1, well VIN), NMOS 96 um / 0.5 um (gate K1
*     at VIN; L 0.5 um: most current per gate area at 0.26-0.30 V ss 0 C). Sizes set by the
*     2 uW gate-power budget at 0.50 V tt, which is nearly all CV^2 f of K1, G1, CB1 and
*     CH1: 120 / 128 um with CB1 28 um, CH1 16 um, MKP1 32 um and MPC1 16 um gave 10-13 kohm
*     at 0.26 V ss 0 C but 2.39 uW there, and high_range tt 20.35 uW (row: 20 uW) ---
XMP13 P1 G1 VIN VIN sg13_lv_pmos w=96u l=0.3u ng=24
XMN13 P1 K1 GND GND sg13_lv_nmos w=96u l=0.5u ng=24

* === phase 2: OFF2 = OSC, ON2 = NOR(OSC, P1) (same sizes) ===
XMPN2A YN2 OSC VIN NWD sg13_lv_pmos w=24u l=0.3u ng=6
XMPN2B ON2 P1 YN2 NWD sg13_lv_pmos w=36u l=0.3u ng=9
XMNN2A ON2 OSC GND GND sg13_lv_nmos w=4u l=0.5u
XMNN2B ON2 P1 GND GND sg13_lv_nmos w=4u l=0.5u
XCON2 ON2 GND cparasitic c=5f
XMPL2 L2 OSC VIN NWD sg13_lv_pmos w=12u l=0.3u ng=3
XMNL2 L2 OSC GND GND sg13_lv_nmos w=8u l=0.5u ng=2
XCL2 L2 GND cparasitic c=10f
XCH2 Q2 L2 cap_cmim w=13u l=13u
XMQM2 Q2 L2 GND GND sg13_lv_nmos w=4u l=0.5u
XMQS2 H2 OSC Q2 GND sg13_lv_nmos w=4u l=0.5u
XMHC2 H2 OSC VIN VIN sg13_lv_pmos w=8u l=0.3u ng=2
XMHU2 VIN ON2 H2 GND sg13_lv_nmos w=4u l=0.5u
XCH2W H2 GND cparasitic c=3f
XCQ2W Q2 GND cparasitic c=2f
XMKP2 K2 H2 VIN VIN sg13_lv_pmos w=24u l=0.3u ng=6
XMKN2 K2 ON2 GND GND sg13_lv_nmos w=16u l=0.5u ng=4
XMKD2 K2 L2 VIN NWD sg13_lv_pmos w=8u l=0.3u ng=2
XMGD2 G2 L2 VIN VIN sg13_lv_pmos w=4u l=0.3u
XCK2W K2 GND cparasitic c=50f
XCB2 M2 K2 cap_cmim w=22u l=22u
XMGM2 M2 K2 GND GND sg13_lv_nmos w=8u l=0.5u ng=2
XMGS2 G2 ON2 M2 GND sg13_lv_nmos w=8u l=0.5u ng=2
XMPC2 G2 H2 VIN VIN sg13_lv_pmos w=8u l=0.3u ng=2
XCG2W G2 GND cparasitic c=10f
XCM2W M2 GND cparasitic c=5f
XMP23 P2 G2 VIN VIN sg13_lv_pmos w=96u l=0.3u ng=24
XMN23 P2 K2 GND GND sg13_lv_nmos w=96u l=0.5u ng=24

* --- well bias of the logic PMOS: NWD to GND through a diode NMOS (landed driver) ---
* MWD 16 um / 1 um pulls NWD to GND (about 0.23-0.25 V of forward bias at 0.26-0.30 V);
* MWC 2 um / 0.13 um, a diode from VIN, lifts NWD as the bias nears 0.4 V at high VIN (with
* 1 um, 0.407 V at 0.64 V ff_hot, review_clkdrv).
XMWD NWD NWD GND GND sg13_lv_nmos w=16u l=1u ng=4
XMWC VIN VIN NWD GND sg13_lv_nmos w=2u l=0.13u

.ends vp_clkdrv_kick
