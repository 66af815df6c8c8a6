* vp_monitor: VOUT detector for the shunt limiter, supplied from VOUT alone (sg13_lv, rhigh,
* cap_cmim, pnpMPA). DET rises toward VOUT as VOUT passes the trip; the trip rises with the
* code TRIM3..TRIM0 (TRIM3 the MSB, 1000 the design centre).
*
* Trip condition, a band-gap comparison made of ratios:
*     VOUT_trip = Vbe(Q3) + T(code),   T(code) = (R2(code) / R1) x 4 x Vt ln 4
* - Bias core: two kit PNPs (Q1 one unit, Q2 four units, collectors on the substrate) fed
*   from equal PMOS sources; an amplifier holds A2 = E1, so R1 carries Vt ln 4 (36 mV at
*   27 C, PTAT, no MOS parameter in it) and the core current is Ib = Vt ln 4 / R1, about
*   2.8 nA at tt 27 C. Every other branch is a mirror of Ib.
* - W = VOUT - Vbe(Q3): the PNP Q3 with its emitter on VOUT and its base on W (collector on
*   the substrate), base current sunk by a mirror of Ib/2; Vbe falls about 2 mV/K.
* - T: a string of rhigh (the same film as R1) fed by 4 Ib; its taps are 13.5 mV apart,
*   one selected by the code through a tree of NMOS switches. T is R2/R1 times a PTAT
*   voltage, so the trip depends on the film only through the ratio and on the absolute
*   current only through Vbe (Vt ln). rhigh, not rppd: the ratio cancels rhigh's corner
*   spread, and rppd would need 5x the area for the same 50 Mohm (about 0.02 mm2 of rhigh).
* - Comparator W against T (PMOS pair), a slope path from VOUT, two inverters to DET.
* T rises about +1.7 mV/K against Vbe's -2 mV/K: the trip falls about 0.3 mV/K at a
*   fixed code (1.10 V is below the 1.2 V zero-TC sum, by choice of the range).
* Start-up: the core has a zero-current state. A rise of VOUT lifts SU through 30 fF; SU
*   pulls the PMOS gate line PB down and holds its charge until Q1 conducts (E1 near a
*   Vbe), which clears it; while SU is up it also holds the comparator output low, so DET
*   stays low before the core runs. No static current. The string's film capacitance
*   (about 2 pF) makes the trip rise from Vbe to its value over about 300 us from cold
*   (tt 27 C): a soft start. A code step only switches taps (microseconds).
* Results (schematic, block runs; see docs/design-notes.md): trip at code 1000, 2 mV/us
*   ramp, 1.128 / 1.121 / 1.115 V at tt 0 / 27 / 70 C; 12.9 mV a code; monitor_iq at
*   70 C 24 / 32 / 50 nA (ss_cold / tt / ff_hot).
.subckt vp_monitor VOUT GND TRIM3 TRIM2 TRIM1 TRIM0 DET
* ---- 1. bias core: Ib = Vt ln 4 / R1 ----
* Equal PMOS sources (same size, same drain voltage: E1 = A2) feed Q1 and R1 + Q2; the
* amplifier holds A2 = E1, so R1 carries Vbe(Q1) - Vbe(Q2) = Vt ln 4. Headroom:
* VOUT >= Vbe + Vsd(XP1), about 0.75 V at ss 0 C.
XP1 E1 PB VOUT VOUT sg13_lv_pmos w=4u l=4u        ; source Ib into Q1 (4/4 um units: low DIBL; their gates, about 1.3 pF
*                                                   on PB in all, keep the core's start-up from ringing)
XP2 A2 PB VOUT VOUT sg13_lv_pmos w=4u l=4u        ; source Ib into R1 and Q2
XQ1 GND GND E1 pnpMPA a=2p p=6u                   ; PNP one unit (2 um2), Vbe about 0.58 V at 3 nA, 27 C
XR1 A2 E2 GND rhigh w=0.5u l=4.78m                ; R1 13 Mohm (9.6k squares of rhigh, 1360 ohm/sq): 36 mV / R1 = 2.8 nA at 27 C
XQ2 GND GND E2 pnpMPA a=8p p=18u                  ; PNP four units: Vbe(Q1) - Vbe(Q2) = Vt ln 4
XCE E1 GND cap_cmim w=17u l=17u                   ; 0.43 pF: E1, the positive-feedback input, slower than A2 (R1's film
*                                                   capacitance, about 0.4 pF, makes A2 fall behind at high frequency)
* core amplifier: NMOS pair E1 / A2 (inputs near 0.6 V), PMOS mirror, output PB
XA1 PB E1 AT GND sg13_lv_nmos w=4u l=4u           ; input on E1 (output side): E1 up -> PB down -> more current;
*                                                   16 um2 a side: its offset, times T / (Vt ln 4) = 14, is the
*                                                   trip's main mismatch term (sigma 32 mV with 4 um2, tt, 10 samples)
XA2 AD A2 AT GND sg13_lv_nmos w=4u l=4u           ; input on A2 (diode side): A2 up -> PB up -> less current
XA3 AD AD VOUT VOUT sg13_lv_pmos w=4u l=4u        ; mirror diode
XA4 PB AD VOUT VOUT sg13_lv_pmos w=4u l=4u        ; mirror output
XA5 AT ND GND GND sg13_lv_nmos w=0.3u l=4u          ; amplifier tail Ib
XCP PB VOUT cap_cmim w=4u l=4u                    ; 24 fF: PB the loop's dominant node
* NMOS bias line ND: Ib into a diode
XP3 ND PB VOUT VOUT sg13_lv_pmos w=4u l=4u        ; copy of Ib
XN3 ND ND GND GND sg13_lv_nmos w=0.3u l=4u        ; NMOS diode: gate line ND for every sink; narrow and long so ND
*                                                   stays above 4 Vt at ff 70 C (a 1/2 um diode sat at 60 mV there,
*                                                   and its copies ran at 2-3 Ib)
* start-up: a rise of VOUT lifts SU through XSC; SU pulls PB down and keeps its charge until
* Q1 conducts well (E1 near a Vbe), when XS2, a short-L NMOS with the kit's highest threshold,
* clears it. No static current.
XSC VOUT SU cap_cmim w=4.5u l=4.5u                ; 30 fF kick
XS1 PB SU S1 GND sg13_lv_nmos w=0.15u l=0.13u    ; pulls PB down while SU is high: two short-L devices in
XS3 S1 SU GND GND sg13_lv_nmos w=0.15u l=0.13u    ; series, so the off leak from PB stays far below Ib at ff 70 C
*                                                   (one L 1 um device leaked about 0.6 nA there and set a 19 mV
*                                                   offset in the core)
XS2 SU E1 GND GND sg13_lv_nmos w=0.15u l=0.13u    ; clears SU once E1 is near 0.5-0.6 V
XS4 O SU GND GND sg13_lv_nmos w=0.3u l=0.13u      ; holds the comparator output O (and so DET) low while SU is up:
*                                                   before the core runs, W (coupled to VOUT) stood above the
*                                                   unfed string and DET followed VOUT from 0.23 to 0.51 V
*                                                   (ss 0 C, 0 -> 1.05 V in 200 us, review_mon_start)
* ---- 2. W = VOUT - Vbe(Q3) ----
XQ3 GND W VOUT pnpMPA a=2p p=6u                   ; emitter on VOUT, base (n-well) on W, collector on the substrate
XW1 W ND WS GND sg13_lv_nmos w=0.3u l=4u          ; base sink about Ib/2: two units of the ND diode in series
XW2 WS ND GND GND sg13_lv_nmos w=0.3u l=4u        ; (one 0.15 um wide device sank 7 nA at ff 70 C: narrow-width effect)
XCW VOUT W cap_cmim w=6u l=6u                     ; 54 fF: W follows VOUT down as fast as up
* ---- 3. string T: 4 Ib through rhigh, taps 13.5 mV apart at VOUT ----
XP4 T15 PB VOUT VOUT sg13_lv_pmos w=4u l=4u m=4   ; 4 Ib into the top of the string: its film RC (about 2 pF over
*                                                   50 Mohm) and the core set how fast the trip settles from cold
XR20 T0 GND GND rhigh w=0.5u l=13.70m             ; base: 37.3 Mohm (27.4k squares), tap 0 at 0.40 V (11 nA, tt 27 C)
XR21 T1 T0 GND rhigh w=0.5u l=0.406m              ; each segment 1.1 Mohm (812 squares): 12.3 mV at 11 nA, 13.5 mV at VOUT
XR22 T2 T1 GND rhigh w=0.5u l=0.406m
XR23 T3 T2 GND rhigh w=0.5u l=0.406m
XR24 T4 T3 GND rhigh w=0.5u l=0.406m
XR25 T5 T4 GND rhigh w=0.5u l=0.406m
XR26 T6 T5 GND rhigh w=0.5u l=0.406m
XR27 T7 T6 GND rhigh w=0.5u l=0.406m
XR28 T8 T7 GND rhigh w=0.5u l=0.406m
XR29 T9 T8 GND rhigh w=0.5u l=0.406m
XR2A T10 T9 GND rhigh w=0.5u l=0.406m
XR2B T11 T10 GND rhigh w=0.5u l=0.406m
XR2C T12 T11 GND rhigh w=0.5u l=0.406m
XR2D T13 T12 GND rhigh w=0.5u l=0.406m
XR2E T14 T13 GND rhigh w=0.5u l=0.406m
XR2F T15 T14 GND rhigh w=0.5u l=0.406m
* ---- 4. tap selection: binary tree of NMOS switches (gate VOUT-high = on) ----
* complements of the TRIM pins (leakage only: the pins sit at VOUT or GND)
XI0P B0 TRIM0 VOUT VOUT sg13_lv_pmos w=0.3u l=0.5u
XI0N B0 TRIM0 GND GND sg13_lv_nmos w=0.3u l=0.13u
XI1P B1 TRIM1 VOUT VOUT sg13_lv_pmos w=0.3u l=0.5u
XI1N B1 TRIM1 GND GND sg13_lv_nmos w=0.3u l=0.13u
XI2P B2 TRIM2 VOUT VOUT sg13_lv_pmos w=0.3u l=0.5u
XI2N B2 TRIM2 GND GND sg13_lv_nmos w=0.3u l=0.13u
XI3P B3 TRIM3 VOUT VOUT sg13_lv_pmos w=0.3u l=0.5u
XI3N B3 TRIM3 GND GND sg13_lv_nmos w=0.3u l=0.13u
* level 0 (TRIM0): taps 2k / 2k+1 -> Mk
XM00 M0 B0 T0 GND sg13_lv_nmos w=0.3u l=0.13u
XM01 M0 TRIM0 T1 GND sg13_lv_nmos w=0.3u l=0.13u
XM10 M1 B0 T2 GND sg13_lv_nmos w=0.3u l=0.13u
XM11 M1 TRIM0 T3 GND sg13_lv_nmos w=0.3u l=0.13u
XM20 M2 B0 T4 GND sg13_lv_nmos w=0.3u l=0.13u
XM21 M2 TRIM0 T5 GND sg13_lv_nmos w=0.3u l=0.13u
XM30 M3 B0 T6 GND sg13_lv_nmos w=0.3u l=0.13u
XM31 M3 TRIM0 T7 GND sg13_lv_nmos w=0.3u l=0.13u
XM40 M4 B0 T8 GND sg13_lv_nmos w=0.3u l=0.13u
XM41 M4 TRIM0 T9 GND sg13_lv_nmos w=0.3u l=0.13u
XM50 M5 B0 T10 GND sg13_lv_nmos w=0.3u l=0.13u
XM51 M5 TRIM0 T11 GND sg13_lv_nmos w=0.3u l=0.13u
XM60 M6 B0 T12 GND sg13_lv_nmos w=0.3u l=0.13u
XM61 M6 TRIM0 T13 GND sg13_lv_nmos w=0.3u l=0.13u
XM70 M7 B0 T14 GND sg13_lv_nmos w=0.3u l=0.13u
XM71 M7 TRIM0 T15 GND sg13_lv_nmos w=0.3u l=0.13u
* level 1 (TRIM1)
XL00 L0 B1 M0 GND sg13_lv_nmos w=0.3u l=0.13u
XL01 L0 TRIM1 M1 GND sg13_lv_nmos w=0.3u l=0.13u
XL10 L1 B1 M2 GND sg13_lv_nmos w=0.3u l=0.13u
XL11 L1 TRIM1 M3 GND sg13_lv_nmos w=0.3u l=0.13u
XL20 L2 B1 M4 GND sg13_lv_nmos w=0.3u l=0.13u
XL21 L2 TRIM1 M5 GND sg13_lv_nmos w=0.3u l=0.13u
XL30 L3 B1 M6 GND sg13_lv_nmos w=0.3u l=0.13u
XL31 L3 TRIM1 M7 GND sg13_lv_nmos w=0.3u l=0.13u
* level 2 (TRIM2)
XK00 K0 B2 L0 GND sg13_lv_nmos w=0.3u l=0.13u
XK01 K0 TRIM2 L1 GND sg13_lv_nmos w=0.3u l=0.13u
XK10 K1 B2 L2 GND sg13_lv_nmos w=0.3u l=0.13u
XK11 K1 TRIM2 L3 GND sg13_lv_nmos w=0.3u l=0.13u
* level 3 (TRIM3) -> TS
XJ00 TS B3 K0 GND sg13_lv_nmos w=0.3u l=0.13u
XJ01 TS TRIM3 K1 GND sg13_lv_nmos w=0.3u l=0.13u
* ---- 5. comparator W against TS (PMOS pair, inputs near 0.5 V), output buffer to DET ----
XT1 CT PB VOUT VOUT sg13_lv_pmos w=4u l=4u        ; tail Ib
XC1 CD W  CT CT sg13_lv_pmos w=2u l=4u            ; input on W (diode side), own n-well on CT
XC2 O  TS CT CT sg13_lv_pmos w=2u l=4u            ; input on TS (output side): O rises as W passes TS
XC3 CD CD GND GND sg13_lv_nmos w=0.3u l=8u        ; mirror diode
XC4 O  CD GND GND sg13_lv_nmos w=0.3u l=8u        ; mirror output: O swings from GND to about CT (0.8 V)
XCF VOUT O cap_cmim w=1.5u l=1.5u                 ; 3.4 fF slope path: a VOUT rise faster than about 1 V/us
*                                                   (Ib / 3.4 fF) lifts O at once, so the shunt answers a
*                                                   pump overshoot without waiting for the nA comparator
* output: two inverters, O -> O2 -> DET, fast both ways (a current-source load on O2 made the
* release slow and the loop limit-cycled 0.4 V pp, ff 27 C stand-in run). O's high level is
* CT (about VOUT - 0.25 V) and its balance level the mirror's (0.1-0.2 V), so the first
* inverter's PMOS is long and narrow: its switching level sits low, near the balance level,
* and its leak with O high is a few nA at most; below the trip O is at GND and it is off.
XG1 O2 O VOUT VOUT sg13_lv_pmos w=0.15u l=8u      ; O2 = not O
XG2 O2 O GND GND sg13_lv_nmos w=0.15u l=0.13u
XOP DET O2 VOUT VOUT sg13_lv_pmos w=2u l=0.5u     ; output inverter: DET = not O2, drives the shunt gates; L 0.5 um
*                                                   (an L 0.13 um PMOS leaked 2 nA at ff 70 C)
XON DET O2 GND GND sg13_lv_nmos w=0.5u l=0.13u
* ---- estimated wire loads (local wiring; cap_cmim bottom-plate stray about 10 %)
XWPB PB GND cparasitic c=2f
XWND ND GND cparasitic c=2f
XWW W GND cparasitic c=5f
XWTS TS GND cparasitic c=2f
XWO O GND cparasitic c=1f
XWCT CT GND cparasitic c=1f
XWO2 O2 GND cparasitic c=1f
XWSU SU GND cparasitic c=1f
.ends vp_monitor
