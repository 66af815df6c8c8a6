* vp_rangesw: range switches Sa, Sb, Sc (one of each per branch, branch outputs kept
* apart), the max(S2 out, VOUT) rail for Sc's off level, and the tap-select switches that
* move stage S2's upper tap from S3's node (series) to the aux line (parallel).
*
* Modes (drives from the level shifter, VOUT domain):
*   series   SER_H = 0,    PAR_H = 0     : Sa closed, Sb and Sc open, TA/TB = X3A/X3B
*   parallel SER_H = VOUT, PAR_H = VOUT  : Sa open, Sb and Sc closed, TA/TB = AUXA/AUXB
*   cold start: every drive 0 = series, every switch resting (Sa PMOS gate low, Sb NMOS
*   gate low, Sc PMOS gate on the rail max(S2 out, VOUT), tap selects on VIN-referred
*   series levels).
* Stress: every device here sees at most max(VOUT, 2 VIN) between any two of its gate,
* source and drain: the aux-domain drivers run between VIN and AUXR (about VOUT + VIN),
* and the GSP pull-down is cascoded with its upper gate on VOUT.
*
* Ports:
*   S2OA S2OB  stage S2 outputs        S3IA S3IB  stage S3 inputs
*   X2A X2B    stage S2 pumped nodes   X3A X3B  stage S3 pumped nodes
*   AUXA AUXB  aux-stage pumped nodes (VOUT .. VOUT + VIN)
*   L3A L3B    S3's lower-tap lines (X2A/X2B in series, P2/P1 in parallel)
*   TA TB      S2's upper-tap lines (TA: A upper tap and B gate signal; TB the mirror)
*   P1 P2      clocks (the first-stage reference for S3 in parallel)
*   VIN VOUT GND SER_H PAR_H
.subckt vp_rangesw S2OA S2OB S3IA S3IB X2A X2B X3A X3B AUXA AUXB L3A L3B TA TB P1 P2 VIN VOUT
+ GND SER_H PAR_H

* ---- Sa: series link S2 out -> S3 in, PMOS, gate GSAA/GSAB (low = closed) ----
* carries the series chain current (about 1-2 uA peak) at Vsg = 3 VIN (0.8 V settled, but
* only about VIN while S2 out rises at cold start, hence as wide as a transfer PMOS);
* n-well on S2 out, the higher side in parallel (VOUT against VIN)
XSAA S3IA GSAA S2OA S2OA sg13_lv_pmos w=20u l=0.13u ng=4
XSAB S3IB GSAB S2OB S2OB sg13_lv_pmos w=20u l=0.13u ng=4
* Sa's gate (and the S3 lower-tap select's) follows SER_H with the off level of the rail
* max(S2 out, VOUT) (RCA/RCB, below), as Sc's does (review D6: in parallel at 0.64 V S2 out
* peaks above VOUT, so a gate at SER_H = VOUT leaves Sa and the select partly on).
* Series (SER_H = 0, and at cold start with every drive at 0): the NMOS pass (gate VIN)
* holds the gate at SER_H = 0. Parallel: SER_H = VOUT turns the pass off (its gate VIN
* lies below both sides) and, through the inverter on the rail, turns on the pull-up to
* the rail. Keyed on SER_H, so Sa still opens before Sb and Sc close (break-before-make).
XSNAP NSAA SER_H RCA RCA sg13_lv_pmos w=1u l=0.13u
XSNAN NSAA SER_H GND GND sg13_lv_nmos w=1u l=0.13u
XSGAU GSAA NSAA RCA RCA sg13_lv_pmos w=1u l=0.13u
XSGAD GSAA VIN SER_H GND sg13_lv_nmos w=4u l=0.5u
XSNBP NSAB SER_H RCB RCB sg13_lv_pmos w=1u l=0.13u
XSNBN NSAB SER_H GND GND sg13_lv_nmos w=1u l=0.13u
XSGBU GSAB NSAB RCB RCB sg13_lv_pmos w=1u l=0.13u
XSGBD GSAB VIN SER_H GND sg13_lv_nmos w=4u l=0.5u

* ---- Sb: VIN -> S3 in, NMOS, gate PAR_H (VOUT level = closed) ----
* feeds chain S3-S4 (about 3 uA a branch average, 6 uA peak at 0.50 V) at Vgs = VOUT - VIN
XSBA S3IA PAR_H VIN GND sg13_lv_nmos w=10u l=0.3u ng=2
XSBB S3IB PAR_H VIN GND sg13_lv_nmos w=10u l=0.3u ng=2

* ---- chain S1-S2 output in parallel: S2 out -> MNc -> Sc -> VOUT ----
* MNc is the dual-switch secondary of this chain end, gated by the aux node that is high
* while the branch's S2 node is high; Vgs = VIN (the aux swing) with its source at VOUT,
* so L = 1 um (low threshold). Isolated p-well (ring on S2 out, never below the p-well),
* its body switched to the lower of S2 out and MCA by MBc1/MBc2 (as the stages'
* secondaries): the body is its source while it conducts, and the gate on the aux line
* stays within VIN of the body. The same 40 um x 1 um as the S4-end MNo so the two
* parallel chains balance (with MNo alone isolated the chains split and the core gave
* 3.5 uA at ff_hot); body switches 2 um x 0.5 um
XNCA S2OA AUXB MCA PWCA sg13_lv_nmos w=40u l=1u ng=8
XBCA1 PWCA S2OA MCA PWCA sg13_lv_nmos w=2u l=0.5u
XBCA2 PWCA MCA S2OA PWCA sg13_lv_nmos w=2u l=0.5u
XNCB S2OB AUXA MCB PWCB sg13_lv_nmos w=40u l=1u ng=8
XBCB1 PWCB S2OB MCB PWCB sg13_lv_nmos w=2u l=0.5u
XBCB2 PWCB MCB S2OB PWCB sg13_lv_nmos w=2u l=0.5u
* Sc: PMOS at Vsg = VOUT when closed (1 uA/um at 1 V is plenty); gate and n-well on the
* rail max(S2 out, VOUT) when open, so it stays open while VOUT is still below S2 out
XSCA VOUT GSCA MCA RCA sg13_lv_pmos w=4u l=0.13u
XSCB VOUT GSCB MCB RCB sg13_lv_pmos w=4u l=0.13u
* rail max(S2 out, VOUT): two cross-coupled PMOS per branch, only leakage load
XRA1 RCA S2OA VOUT RCA sg13_lv_pmos w=1u l=0.13u
XRA2 RCA VOUT S2OA RCA sg13_lv_pmos w=1u l=0.13u
XRB1 RCB S2OB VOUT RCB sg13_lv_pmos w=1u l=0.13u
XRB2 RCB VOUT S2OB RCB sg13_lv_pmos w=1u l=0.13u
* Sc gate inverter on the rail: PAR_H = 0 -> gate = rail (open); PAR_H = VOUT -> 0
XIPA GSCA PAR_H RCA RCA sg13_lv_pmos w=1u l=0.13u
XINA GSCA PAR_H GND GND sg13_lv_nmos w=1u l=0.13u
XIPB GSCB PAR_H RCB RCB sg13_lv_pmos w=1u l=0.13u
XINB GSCB PAR_H GND GND sg13_lv_nmos w=1u l=0.13u

* ---- aux-domain rail AUXR (about VOUT + VIN) rectified off the aux nodes ----
* cross-coupled PMOS: AUXA passes while AUXB is low and the reverse; only gate leakage
* and the GSP pull-up load it
XRX1 AUXR AUXB AUXA AUXR sg13_lv_pmos w=1u l=0.13u
XRX2 AUXR AUXA AUXB AUXR sg13_lv_pmos w=1u l=0.13u
* and off S3's nodes: at cold start in series X3A/X3B (S2's upper tap, up to 4 VIN) run
* ahead of the aux line (VOUT + VIN, VOUT still low), so AUXR = max(aux, X3) keeps the
* parallel tap selects' gate (GSP) and n-well at or above both of their sides (review O3:
* with gate and well on the aux line they conducted 98 nA from X3 into the aux line,
* review_coldstart tt 0.30 V). Once VOUT is up, X3 high (4 VIN) lies below the aux high
* (5 VIN) in series and far below it in parallel (2 VIN), so the pair is off.
XRT1 AUXR X3B X3A AUXR sg13_lv_pmos w=1u l=0.13u
XRT2 AUXR X3A X3B AUXR sg13_lv_pmos w=1u l=0.13u
* hold capacitor referred to VOUT (sees VIN only), 0.2 pF keeps the ripple of the rail
* under 10 mV against the select gates' switching charge
XCRX AUXR VOUT cap_cmim w=11.5u l=11.5u

* ---- tap-select gate drivers (levels VIN .. AUXR, never GND .. AUXR) ----
* GSP: gate of the parallel selects. Series: pulled up to AUXR (the level that turns off
* a PMOS whose source sits on the aux line) by MGP1, gated by GSS = VIN in series
* (Vsg = VOUT, a latch with the GSS inverter), and by the always-on weak MGP0 (gate VOUT,
* Vsg about VIN) that sets the latch to series at cold start and after parallel. Parallel:
* pulled to VIN by a cascoded NMOS (upper gate on VOUT keeps both NMOS under VOUT across
* any pair); MGP1 is long (0.4 uA at Vsg = 1 V) so the pull-down (about 10 uA) wins, and
* MGP0 leaves a few nA of static current in parallel only.
XGP0 GSP VOUT AUXR AUXR sg13_lv_pmos w=0.15u l=5u
XGP1 GSP GSS AUXR AUXR sg13_lv_pmos w=0.15u l=2u
XGN1 GSP VOUT GMX GND sg13_lv_nmos w=2u l=0.5u
XGN2 GMX PAR_H VIN GND sg13_lv_nmos w=2u l=0.5u
* GSS: gate of the series selects, the inverse of GSP between VIN and AUXR
XSS1 GSS GSP AUXR AUXR sg13_lv_pmos w=1u l=0.13u
XSS2 GSS GSP VIN VIN sg13_lv_nmos w=1u l=0.5u
* XSS2 in an isolated p-well on VIN (its drain GSS is AUXR, up to 1.8 V, in parallel);

* ---- tap selects (they pass only the charge of S2's transfer-PMOS gates) ----
* series select: X3 -> tap line, n-well on the tap line (the aux line in parallel)
XSUSA TA GSS X3A TA sg13_lv_pmos w=2u l=0.13u
XSUSB TB GSS X3B TB sg13_lv_pmos w=2u l=0.13u
* parallel select: aux line -> tap line, n-well on AUXR (at or above the aux line and X3);
* 1 um at L = 0.5 um: in parallel it passes only S2's gate-control charge at Vsg near VOUT,
* and at cold start in series it must stay off (review O3, review_coldstart)
XSUPA TA GSP AUXA AUXR sg13_lv_pmos w=1u l=0.5u
XSUPB TB GSP AUXB AUXR sg13_lv_pmos w=1u l=0.5u
* ---- S3 lower-tap selects (they pass only the charge of S3's transfer-PMOS gates) ----
* series: PMOS X2 -> L3, gate GSAA/GSAB as Sa (Vsg = 2 VIN or more in series; open in
* parallel, where X2 >= VOUT - VIN sits above L3 = 0 .. VIN and the gate is on the rail
* max(S2 out, VOUT)); n-well on X2, the higher side
XL3SA L3A GSAA X2A X2A sg13_lv_pmos w=2u l=0.13u
XL3SB L3B GSAB X2B X2B sg13_lv_pmos w=2u l=0.13u
* parallel: NMOS clock -> L3, gate PAR_H (passes 0 .. VIN with Vgs >= VOUT - VIN; in
* series its gate is 0 and L3 >= 2 VIN, so it is off)
XL3PA L3A PAR_H P2 GND sg13_lv_nmos w=2u l=0.13u
XL3PB L3B PAR_H P1 GND sg13_lv_nmos w=2u l=0.13u
.ends vp_rangesw
