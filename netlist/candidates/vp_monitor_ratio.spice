* CANDIDATE, NOT IN THE PRODUCT: the ratio monitor on a self-biased reference, with its
* power-up arming, kept as the starting point of the next attempt (docs/design-notes.md,
* "Ratio monitor on a self-biased reference" and "Ratio monitor tried in the product").
* No configuration, bench or top level uses this file; the product's monitor is
* netlist/vp_monitor.spice. Its shunt is netlist/vp_limiter.spice's stacked pair, here
* mirroring the diode XMD (DET an analog level). Met as the product's monitor (signoff sim,
* schematic): monitor_iq 45.3 / 34.3 / 69.4 nA and limiter_step 44.1 / 47.1 / 41.2 mV at
* tt / ss_cold / ff_hot, DET low through the 25 mV/us power-up at ss 0 C. Open: the trim
* search refused at tt (a trim bit's follower drain swing upsets G3 for 70-140 us), no
* figure at ss_cold (operating point), device_stress at ff_hot 1.52 V (VOUT peak 1.408 V at
* the 0.64 V start-up), 2 of 10 threshold samples without a trip (clamp mismatch).
* vp_monitor: VOUT detector for the shunt limiter, supplied from VOUT alone (sg13_lv, rhigh,
* cap_cmim, pnpMPA). DET rises toward VOUT as VOUT passes the trip; the trip rises with the
* code TRIM3..TRIM0 (TRIM3 the MSB, 1000 the design centre and an untrimmed part's code).
*
* Trip, built from ratios (ratio monitor on a self-biased reference):
*     VOUT_trip = Vbe(Q) + dV1 + dV2 + dV3 + dV4
* - Bias: a weak-inversion beta multiplier (P1 : P2 = 1 : 8, bodies on VOUT, R1 a kit rhigh
*   resistor), I = Vt ln 8 / R1 plus the mirrors' errors: about 3 nA at tt 27 C. Every other
*   branch is a copy of it (unit u = half the core current, a 0.5/1 um PMOS on PG or a
*   self-cascode NMOS unit on ND).
* - dV1..dV3: three source-follower cells going down from VOUT. In cell j a narrow PMOS diode
*   Dj (0.5/0.5 um, current u) and a wide follower Fj (same L, current u/2) give
*   dVj = Vsg(Dj) - Vsg(Fj) = n Vt ln(density ratio): PTAT, no threshold in it.
* - dV4 and the comparison: D4 sets G4 = A3 - Vsg(D4); the follower F4 has its source on the
*   PNP's emitter E (Q diode-connected, collector and base on GND, fed 3u by XSE) and its
*   drain into the NMOS mirror M1/M2. Below the trip F4 conducts more than the pull-up I_p
*   at Z2 (Z2 low); above it less (Z2 high). Q is in no loop: it is a diode on a current
*   source.
* - Trim: each bit switches a ratio, so each step is PTAT like the rest of the sum:
*   TRIM3 adds width to F1 and F2 (x4.9 each), TRIM2 to F3 (x4.7), TRIM1 to F4 (x2.1),
*   TRIM0 removes a quarter of I_p. Block runs before the arming was added (review_mon_trip
*   tt, 2 mV/us ramp, DET at half VOUT with the loop open): code 1000 at 1.113 / 1.114 /
*   1.122 V at 27 / 0 / 70 C, 13.0 mV a code, 1.008 to 1.203 V at 27 C. The closed loop
*   settles about 20 mV lower. Open: the trim search's 6 us code steps read 50-90 mV high
*   (trim tt refused; docs/design-notes.md, "Ratio monitor in the product").
* Loop: proportional-integral, not bang-bang. Z2 integrates the comparison current (F4's
*   copy against I_p) and takes the proportional part from VOUT through XCF; INV1 with
*   the Miller capacitor XCM holds Z2 at its switching level, so Y moves by
*   -(XCF/XCM) x VOUT (about 9x) plus the integral. Y drives the output PMOS XMO, whose
*   current the diode XMD turns into DET: the shunt mirrors XMD (about 2x), so the shunt
*   current follows VOUT continuously and the settled VOUT is where F4's copy equals I_p.
*   VOUT's 100 pF stays the dominant pole. Block run (review_mon_step tt, 5 / 20 uA surplus
*   on 100 pF, code 1000): VOUT peak 1.192 / 1.181 V, DET 1.52 / 0.27 us after the trip,
*   settled ripple 0.07 / 0.13 mV peak to peak, settled VOUT 1.095 / 1.096 V. Whole IP
*   (limiter_step, VIN 0.64 V): ring 44.1 / 47.1 / 41.2 mV at tt / ss_cold / ff_hot.
* Anti-windup: below the trip Z2 would fall to GND and Y rise to VOUT, and both would have
*   to come back before the shunt conducts. XCL clamps Z2 about 60 mV below its working
*   level (a replica of INV1's NMOS on a u/4 copy), and INV1's pull-up is a 4u copy, so
*   the working level of Z2 lies close to the clamp. Open: in 2 of 10 mismatch samples at
*   tt (threshold) INV1 conducts its 4u at the clamp level, so DET is high below the trip.
* Power-up arming: during a fast rise of VOUT the chain reads early (the 216 fF on A1..A3
*   push more than u/2 through each follower, G4 reads high and F4's copy falls), and at
*   ss 0 C, 25 mV/us, Z2 left the clamp at VOUT 0.89 V. Until the monitor is armed, a 4u
*   sink (XZH) holds Z2 on its clamp, which outweighs I_p and XCF's share of the ramp.
*   It is armed while VOUT - Vbe exceeds the Vsg of a weak PMOS (XHP, 0.3/5 um) at u: from
*   VOUT 0.44 / 0.70 / 0.74 V when VOUT rises slowly (ff 70 C / tt 27 C / ss 0 C, code
*   1000, scratch deck), below every trip; in a 25 mV/us ramp at ss 0 C from about 1.07 V,
*   since E is then higher (F4 starved). review_mon_powerup ss_cold: DET at most 0.074 V
*   and the limiter at most 0.26 nA while VOUT < 0.95 V. A level, not a latch: a latch
*   (and a branch it switched off) left the whole IP's operating point without a solution
*   and its transient on the time step at ss_cold (limiter_step); below the arming level
*   the shunt has nothing to do.
* Speed: PG, the follower sources A1..A3 and the diode nodes G1..G4 are tied to VOUT by
*   capacitors (R1's body is an n-well on VOUT), so a VOUT step moves them at once instead
*   of through nA currents; XCF (44 fF) is the loop's proportional path into Z2.
* Start-up: GSU starts low with VOUT; XSU then injects into ND until the copy XSPa/XSPb
*   lifts GSU (the core runs). Without it the core could rest at zero current.
* DET is held low (XCZ on Z2, XCD on DET) while RDYB is high: before the core runs (GSU
*   low) and until the PNP's emitter first comes up (E low: no comparison yet; then latched).
* Output: below the trip Z2 sits on its clamp and Y at VOUT, so XMO is off; a u sink on DET
*   (XBD) takes XMO's off-leakage, so DET rests near GND and the shunt does not mirror it
*   (it mirrored 4 nA at ff 70 C, VOUT 1.00 V, without XBD). monitor_iq (70 C, VOUT
*   1.00 V): 45.3 / 34.3 / 69.4 nA at tt / ss_cold / ff_hot.
.subckt vp_monitor_ratio VOUT GND TRIM3 TRIM2 TRIM1 TRIM0 DET
* ---- self-biased reference: beta multiplier on a kit resistor ----
XP1 PG PG VOUT VOUT sg13_lv_pmos w=1u l=1u        ; core diode (2u); small gate so PG follows VOUT
XP2 ND PG RS VOUT sg13_lv_pmos w=8u l=1u          ; 8x P1, body on VOUT: I R1 = Vt ln 8 (source-referred)
XR1 VOUT RS VOUT rhigh w=0.5u l=6.1m              ; 20 Mohm (13k squares); its n-well on VOUT, so its film
*                                                   capacitance does not hold RS back when VOUT steps
XN1t PG ND N1m GND sg13_lv_nmos w=4u l=1u         ; NMOS mirror, self-cascode units: the L 0.13 um device sets the
XN1b N1m ND GND GND sg13_lv_nmos w=2.4u l=0.13u   ;   current (highest threshold: its diode stays above 4 Vt at
XN2t ND ND N2m GND sg13_lv_nmos w=4u l=1u         ;   ff 70 C), the L 1 um device on top absorbs the drain voltage
XN2b N2m ND GND GND sg13_lv_nmos w=2.4u l=0.13u   ;   (stacked L 0.13 um pairs copied 4x through DIBL)
XCPG VOUT PG cap_cmim w=8.2u l=8.2u               ; 100 fF: PG rides on VOUT steps
* ---- start-up ----
XSPa GSU PG SPm VOUT sg13_lv_pmos w=1u l=1u       ; copy (u, stacked for a low off-leak) lifts GSU once the core runs
XSPb SPm PG VOUT VOUT sg13_lv_pmos w=1u l=1u
XSN GSU GND GND GND sg13_lv_nmos w=0.3u l=0.13u   ; off-leak pull-down: holds GSU low while the core is off
XSU ND GSU VOUT VOUT sg13_lv_pmos w=0.3u l=1u     ; injector into ND while GSU is low
XCSU GSU GND cparasitic c=10f                     ; GSU starts at GND with VOUT
* ---- cell 1: dV1 ----
XD1 G1 G1 VOUT VOUT sg13_lv_pmos w=0.5u l=0.5u    ; diode, current u (weak inversion)
XK1t G1 ND K1m GND sg13_lv_nmos w=2u l=1u       ; sink u
XK1b K1m ND GND GND sg13_lv_nmos w=1.2u l=0.13u
XS1 A1 PG VOUT VOUT sg13_lv_pmos w=0.75u l=1u     ; source 1.5u: u into D2, u/2 into F1
XF1 GND G1 A1 A1 sg13_lv_pmos w=12.4u l=0.5u       ; follower, density 1/50 of D1's
XF1x F1x G1 A1 A1 sg13_lv_pmos w=48.9u l=0.5u ng=6 ; TRIM3 part: F1 x4.9
XT1x F1x TRIM3 GND GND sg13_lv_nmos w=0.5u l=0.13u
* ---- cell 2: dV2 ----
XD2 G2 G2 A1 A1 sg13_lv_pmos w=0.5u l=0.5u
XK2t G2 ND K2m GND sg13_lv_nmos w=2u l=1u
XK2b K2m ND GND GND sg13_lv_nmos w=1.2u l=0.13u
XS2 A2 PG VOUT VOUT sg13_lv_pmos w=0.75u l=1u
XF2 GND G2 A2 A2 sg13_lv_pmos w=12.4u l=0.5u
XF2x F2x G2 A2 A2 sg13_lv_pmos w=48.9u l=0.5u ng=6 ; TRIM3 part: F2 x4.9
XT2x F2x TRIM3 GND GND sg13_lv_nmos w=0.5u l=0.13u
* ---- cell 3: dV3 ----
XD3 G3 G3 A2 A2 sg13_lv_pmos w=0.5u l=0.5u
XK3t G3 ND K3m GND sg13_lv_nmos w=2u l=1u
XK3b K3m ND GND GND sg13_lv_nmos w=1.2u l=0.13u
XS3 A3 PG VOUT VOUT sg13_lv_pmos w=0.75u l=1u
XF3 GND G3 A3 A3 sg13_lv_pmos w=37.2u l=0.5u ng=6  ; 3x F1: dV3 up by n Vt ln 3; centres code 1000 (settled VOUT) near 1.09 V
XF3x F3x G3 A3 A3 sg13_lv_pmos w=136.5u l=0.5u ng=18 ; TRIM2: F3 x4.7
XT3x F3x TRIM2 GND GND sg13_lv_nmos w=0.5u l=0.13u
* ---- cell 4: dV4 and the comparison against Vbe ----
XD4 G4 G4 A3 A3 sg13_lv_pmos w=0.5u l=0.5u
XK4t G4 ND K4m GND sg13_lv_nmos w=2u l=1u
XK4b K4m ND GND GND sg13_lv_nmos w=1.2u l=0.13u
XSE E PG VOUT VOUT sg13_lv_pmos w=3u l=1u         ; 3u into E: I_p takes at most a third at the trip, so E stays
*                                                   near Vbe and F4 sees the whole overdrive
XQ GND GND E pnpMPA a=2p p=6u                     ; diode-connected PNP, collector on the substrate: Vbe, -2.1 mV/K
XF4 NM G4 E E sg13_lv_pmos w=12.2u l=0.5u ng=2           ; comparison follower, body on E
XF4x F4x G4 E E sg13_lv_pmos w=13.2u l=0.5u ng=2   ; TRIM1: F4 x2.1
XT4x F4x TRIM1 NM GND sg13_lv_nmos w=0.5u l=0.13u
XM1t NM NM M1m GND sg13_lv_nmos w=2u l=1u         ; mirror of F4's current into Z2 (1:1)
XM1b M1m NM GND GND sg13_lv_nmos w=1.2u l=0.13u
XM2t Z2 NM M2m GND sg13_lv_nmos w=2u l=1u
XM2b M2m NM GND GND sg13_lv_nmos w=1.2u l=0.13u
XZa Z2 PG VOUT VOUT sg13_lv_pmos w=1u l=2u        ; I_p = u (the decision current)
XZb Zb PG VOUT VOUT sg13_lv_pmos w=0.5u l=4u      ; + I_p/4 while TRIM0 is low (TRIM0 high: trip up one step)
XZs Z2 TRIM0 Zb VOUT sg13_lv_pmos w=0.5u l=0.13u
XCE E GND cap_cmim w=5.8u l=5.8u                  ; 50 fF: E stiff against F4's gate coupling
XCB1 VOUT A1 cap_cmim w=12u l=12u                 ; 216 fF each: A1..A3 follow VOUT steps (their n-wells load them
XCB2 VOUT A2 cap_cmim w=12u l=12u                 ;   to GND; the 1.5u sources alone slewed them at tens of mV/us)
XCB3 VOUT A3 cap_cmim w=12u l=12u
XCG1 VOUT G1 cap_cmim w=3.7u l=3.7u               ; 20 fF each on the diode nodes (60 fF made a false DET at power-up,
XCG2 VOUT G2 cap_cmim w=3.7u l=3.7u               ;   ss 0 C)
XCG3 VOUT G3 cap_cmim w=3.7u l=3.7u
XCG4 VOUT G4 cap_cmim w=3.7u l=3.7u
XCF VOUT Z2 cap_cmim w=5.5u l=5.5u                ; 44 fF proportional path: with XCM a gain of about 9 to Y
* ---- ready: DET held low before the comparison exists ----
XEP RDYB PG VOUT VOUT sg13_lv_pmos w=0.5u l=8u    ; weak pull-up (u/8): it flows into XEL for good once ready
XEQ RDYB GSU VOUT VOUT sg13_lv_pmos w=0.3u l=0.5u ; high while the core is off
XEN RDYB E GND GND sg13_lv_nmos w=0.3u l=0.13u    ; low once E is near Vbe
XRDp RDY RDYB VOUT VOUT sg13_lv_pmos w=0.3u l=0.5u ; RDY = not RDYB
XRDn RDY RDYB GND GND sg13_lv_nmos w=0.3u l=0.13u
XEL RDYB RDY GND GND sg13_lv_nmos w=0.3u l=0.13u  ; latch: once ready, E's dips below the trip (F4 takes E's
*                                                   current) no longer clamp DET; XEQ resets it with the core
XCZ Z2 RDYB GND GND sg13_lv_nmos w=0.5u l=0.13u   ; clamps Z2 ...
XCD DET RDYB GND GND sg13_lv_nmos w=0.5u l=0.13u  ; ... and DET
* ---- output: PI stage ----
XI1p Y PG VOUT VOUT sg13_lv_pmos w=4u l=1u        ; INV1 pull-up: copy 4u (Y's rise, the shunt's turn-off)
XI1n Y Z2 GND GND sg13_lv_nmos w=0.5u l=0.13u     ; INV1 pull-down; conducts 4u at Z2 about 0.27 V (tt 27 C)
XCM Y Z2 cap_cmim w=1.8u l=1.8u                   ; 4.7 fF Miller: proportional gain XCF / XCM, Y's integrator
XCRp CR PG VOUT VOUT sg13_lv_pmos w=1u l=4u       ; clamp reference current u/4
XCR1 CR CR CRm GND sg13_lv_nmos w=0.5u l=0.13u    ; two replicas of XI1n as diodes
XCR2 CRm CRm GND GND sg13_lv_nmos w=0.5u l=0.13u
XCL VOUT CR Z2 GND sg13_lv_nmos w=1u l=0.13u      ; Z2 clamp (anti-windup): Z2 stays near 0.2 V below the trip, where
*                                                   XI1n draws well under its 4u
XMOa MOm Y VOUT VOUT sg13_lv_pmos w=2u l=0.13u    ; output current source, stacked for a low off-leak with Y at VOUT;
XMOb DET Y MOm VOUT sg13_lv_pmos w=2u l=0.13u     ;   tens of uA with Y 0.5 V below VOUT
XMDa DET DET MDm GND sg13_lv_nmos w=0.5u l=0.13u  ; diode stack: the limiter's 1u stack mirrors it about 2x
XMDb MDm DET GND GND sg13_lv_nmos w=0.5u l=0.13u
XBDt DET ND BDm GND sg13_lv_nmos w=2u l=1u        ; u sink on DET: takes XMO's off-leakage below the trip (the
XBDb BDm ND GND GND sg13_lv_nmos w=1.2u l=0.13u   ;   shunt mirrored it), a few nA against the uA of a working DET
* ---- estimated wire loads ----
XWZ Z2 GND cparasitic c=1f
XWY Y GND cparasitic c=1f
XWNM NM GND cparasitic c=1f
XWE E GND cparasitic c=2f
XWND ND GND cparasitic c=2f
XWCR CR GND cparasitic c=1f
XWDT DET GND cparasitic c=2f
* ---- power-up arming: Z2 held on its clamp while VOUT - Vbe is below Vsg(XHP) ----
XHS1 Hs1 RDYB VOUT VOUT sg13_lv_pmos w=0.5u l=0.13u ; detector branch live once the core runs and E is up (RDYB low)
XHC Hc PG Hs1 VOUT sg13_lv_pmos w=1u l=1u         ; copy 2u: H's pull-up is at most twice its sink
XHP H E Hc VOUT sg13_lv_pmos w=0.3u l=5u          ; weak PMOS (1/17 of a D cell's W/L): conducts u at VOUT - Vbe about
*                                                   0.1 V above a D cell's Vsg
XHKt H ND HKm GND sg13_lv_nmos w=2u l=1u          ; sink u
XHKb HKm ND GND GND sg13_lv_nmos w=1.2u l=0.13u
XWH H GND cparasitic c=1f                         ; wire load
XAP ARMB PG VOUT VOUT sg13_lv_pmos w=0.5u l=8u    ; ARMB: weak pull-up (u/8) ...
XAN ARMB H GND GND sg13_lv_nmos w=0.3u l=0.13u    ; ... pulled low (armed) while H is high
XZHs Z2 ARMB ZHm GND sg13_lv_nmos w=0.5u l=0.13u  ; 4u sink on Z2 while not armed: the clamp XCL supplies it, so Z2 sits
XZHt ZHm ND ZHn GND sg13_lv_nmos w=8u l=1u        ;   on the clamp (not GND) and the loop starts from there
XZHb ZHn ND GND GND sg13_lv_nmos w=4.8u l=0.13u
.ends vp_monitor_ratio
