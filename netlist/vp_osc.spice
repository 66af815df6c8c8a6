* vp_osc: current-starved ring oscillator for velvet-pump, supplied from VIN only.
*
* Ports: VIN (IP input pin, 0.26-0.64 V), GND, RANGE (static, VIN-referred:
* 0 = series range 0.26-0.40 V, VIN = parallel range 0.40-0.64 V), OSC (clock
* to vp_clkdrv, swing 0..VIN).
*
* Topology. Three inverting stages; each pull-down is starved by an NMOS footer
* mirrored from a VIN-following reference: IREF = (VIN - VGS(MB))/RREF through
* a kit rppd resistor into a wide diode-connected NMOS. A stage's delay is
* C*VIN/(2*I), and I grows with VIN - VGS, so the clock stays nearly flat over
* VIN; the resistor (rppd, +-10 % over corners, small temperature
* coefficient) sets the current instead of a threshold, which holds the
* corner spread. The pull-ups are mirrored PMOS headers; the lv PMOS at 0.26 V
* ss 0 C carries about 1 nA/um, so every PMOS n-well sits on NWO, which is
* forward-biased by about VIN at 0.26-0.30 V (5-7x more current) and by at most
* about 0.38 V at 0.64 V, in either range (review D9: RANGE is 0 at a cold start
* whatever VIN is, so the wells no longer hang on RANGE).
* Source-fed idea after "Design of Ultra Low Voltage, High Efficiency CMOS
* Radio Frequency Energy Harvesting System", section 4.2.5 (here the supply
* current, not the ring supply voltage, follows VIN).
* Nothing latches: the reference conducts as soon as VIN exceeds VGS(MB), so
* the ring starts by itself on a cold VIN ramp.
*
* Wire loads: each ring node about 1 fF (short local metal1/metal2 runs
* between adjacent stages, about 10 um at 0.1 fF/um); the reference gate line
* NB runs along all three footers, about 30 um, 3 fF.

.subckt vp_osc VIN GND RANGE OSC

* --- VIN-following reference ---
* RREF: 680 kohm rppd (260 ohm/sq, w 0.5 um, l 1300 um) sets IREF about 0.25 uA
* at 0.30 V tt (l 960 um gave 2.14 MHz at 0.50 V tt in parallel once the wells were
* on NWO and the ring switches were lighter: too fast for the 20 uW input-power row,
* whose run gave 19.3 uW at 1.62 MHz); rppd rather than rhigh because rhigh spreads 1020-1700 ohm/sq
* plus -2300 ppm/K, which lines up with the slow and fast MOS corners.
XRREF VIN NB GND rppd w=0.5u l=1300u
* MB: wide, long diode so VGS stays near 0.1-0.18 V and VIN - VGS follows VIN
XMB NB NB GND GND sg13_lv_nmos w=40u l=1u ng=8
XCNB NB GND cparasitic c=3f

* --- n-well bias NWO of every ring, header and buffer PMOS (review D9) ---
* Forward body bias gives the lv PMOS 5-7x more current at 0.26-0.30 V, but no n-well
* may be forward-biased by more than 0.4 V, and RANGE is 0 at a cold start whatever
* VIN is (the tag's logic is asleep), so the wells no longer follow RANGE.
* MWP pulls NWO to GND with a 1:20 copy of IREF (about 5-50 nA over VIN and corner);
* the diode MWC (L 0.13 um, the high-threshold length) lifts NWO once VIN - NWO
* approaches its threshold, so the forward bias is about VIN at 0.26-0.30 V and levels
* off near 0.35-0.40 V at 0.64 V. The wells' own junction current only lifts NWO further.
* Forward bias (oscillator block runs, 15 fF on OSC): 0.25 V at 0.26 V ss_cold, 0.23 V
* at 0.30 V tt, 0.35 V at 0.50 V ss_cold, 0.37 V at 0.64 V ss_cold, 0.23 V at 0.64 V
* ff_hot. The vertical PNP that each forward-biased source-well junction forms with the
* substrate (the kit's pnpMPA) is not in the MOS model; its collector current is not
* simulated.
XMWC VIN VIN NWO GND sg13_lv_nmos w=2u l=0.13u
XMWP NWO NB GND GND sg13_lv_nmos w=2u l=1u
XCNWO NWO GND cparasitic c=3f

* --- range select of the starving: RB = not RANGE ---
* Every starving mirror (MSK and the three footers) is a 4 um part and an 8 um part; the
* 8 um part is switched in by RB, so the parallel range (RANGE high) runs at a third of the
* series current. At 0.50 V tt the whole-IP high_range bench drew 29.9 uW at 4.1 MHz with
* all on and 22.4 uW at 2.1 MHz with half (19 and 14 uA delivered against the 5 uA row,
* 20 uW limit), hence a third.
XMRP RB RANGE VIN VIN sg13_lv_pmos w=1u l=0.3u
XMRN RB RANGE GND GND sg13_lv_nmos w=0.5u l=1u
XCRB RB GND cparasitic c=2f

* --- PMOS starving bias ---
* MSK sinks the footer current (same 12 um / 1 um as the footers) through the
* diode MPD; the headers mirror MPD 1:1, so rising and falling edges carry the
* same current and the duty cycle stays near 50 %. Where the lv PMOS cannot
* carry that current even at VSG = VIN (0.26 V at ss 0 C), BP falls to GND
* and the headers turn fully on: the pull-ups are then limited by the PMOS
* themselves, which is the slowest case and is not starved further.
XMSK BP NB GND GND sg13_lv_nmos w=4u l=1u
XSWK BP RB SKB GND sg13_lv_nmos w=2u l=0.13u
XMSKB SKB NB GND GND sg13_lv_nmos w=8u l=1u ng=2
XMPD BP BP VIN NWO sg13_lv_pmos w=12u l=0.3u ng=3
XCBP BP GND cparasitic c=3f

* --- ring: stage k drives node Nk; N3 closes the loop ---
* Three stages: at 0.26 V ss 0 C the PMOS pull-ups alone allow about 1 MHz
* with three stages, so elsewhere the mirrors, not the devices, set the clock.
* MH: header 12 um / 0.3 um, mirror of MPD; three times the stage PMOS so
*     the series pair is not much weaker than one PMOS when BP sits at GND
* MP: 4 um / 0.3 um pull-up (L 0.3 um gives the most current per gate area at
*     0.26-0.30 V); n-well on NWO. 6 um was tried: its own gate load ate the
*     gain (0.28 against 0.29 MHz at 0.26 V ss 0 C, oscillator block run)
* MN: 1.5 um / 1 um switch: long L for the low threshold at ss 0 C (a 1 um /
*     0.5 um switch carried only 6 nA at 0.26 V ss 0 C and stalled the ring);
*     1.5 um rather than 2 um: the NMOS gate was the larger part of each ring
*     node's load (0.286 -> 0.330 MHz at 0.26 V ss 0 C with RREF l 960 um)
* SW: the series-range switches stay at L 0.13 um: at L 0.2-0.5 um (on at 0.26 V,
*     0.34-0.44 MHz at 0.26 V ss 0 C) the ring stalled at a DC point in series at
*     0.64 V tt (every node at 0.347 V, the headers in triode), the cold start with
*     RANGE = 0 at a strong field; at L 0.13 um the 8 um parts barely conduct below
*     about 0.4 V, so the series range runs near the parallel current at 0.26 V
* MF: footer 4 um + 8 um / 1 um (the 8 um part through the RB switch), 0.3:1 mirror of MB
*     in the series range (about 0.1 uA at 0.30 V tt), 0.1:1 in the parallel range
XMH1 H1 BP VIN NWO sg13_lv_pmos w=12u l=0.3u ng=3
XMP1 N1 N3 H1 NWO sg13_lv_pmos w=4u l=0.3u
XMN1 N1 N3 S1 GND sg13_lv_nmos w=1.5u l=1u
XMF1 S1 NB GND GND sg13_lv_nmos w=4u l=1u
XSW1 S1 RB F1B GND sg13_lv_nmos w=2u l=0.13u
XMF1B F1B NB GND GND sg13_lv_nmos w=8u l=1u ng=2
XMH2 H2 BP VIN NWO sg13_lv_pmos w=12u l=0.3u ng=3
XMP2 N2 N1 H2 NWO sg13_lv_pmos w=4u l=0.3u
XMN2 N2 N1 S2 GND sg13_lv_nmos w=1.5u l=1u
XMF2 S2 NB GND GND sg13_lv_nmos w=4u l=1u
XSW2 S2 RB F2B GND sg13_lv_nmos w=2u l=0.13u
XMF2B F2B NB GND GND sg13_lv_nmos w=8u l=1u ng=2
XMH3 H3 BP VIN NWO sg13_lv_pmos w=12u l=0.3u ng=3
XMP3 N3 N2 H3 NWO sg13_lv_pmos w=4u l=0.3u
XMN3 N3 N2 S3 GND sg13_lv_nmos w=1.5u l=1u
XMF3 S3 NB GND GND sg13_lv_nmos w=4u l=1u
XSW3 S3 RB F3B GND sg13_lv_nmos w=2u l=0.13u
XMF3B F3B NB GND GND sg13_lv_nmos w=8u l=1u ng=2
XCN1 N1 GND cparasitic c=1f
XCN2 N2 GND cparasitic c=1f
XCN3 N3 GND cparasitic c=1f

* --- output buffer: two small inverters square up the starved edges ---
* B1 small (its input edge is slow, so its crowbar current stays low);
* B2 drives vp_clkdrv's first gates. NMOS at L 1 um (low threshold at ss 0 C),
* PMOS about 3x the NMOS width, n-wells on NWO as in the ring. B1 1.5 um / 0.5 um
* (was 3 / 1 um): it loads ring node N3. B2 4 um / 1.5 um drives about 20 fF.
XMPB1 NO1 N3 VIN NWO sg13_lv_pmos w=1.5u l=0.3u
XMNB1 NO1 N3 GND GND sg13_lv_nmos w=0.5u l=1u
XMPB2 OSC NO1 VIN NWO sg13_lv_pmos w=4u l=0.3u
XMNB2 OSC NO1 GND GND sg13_lv_nmos w=1.5u l=1u
XCNO1 NO1 GND cparasitic c=1f
XCOSC OSC GND cparasitic c=5f

.ends vp_osc
