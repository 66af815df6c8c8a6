* vp_stage: one dual-branch cross-coupled pump stage with advanced dynamic gate biasing
* and the NMOS-PMOS dual switch ("Design of Ultra Low Voltage, High Efficiency CMOS Radio
* Frequency Energy Harvesting System", sections 3.2.2-3.3).
*
* Branch A (branch B is the mirror, A<->B):
*   INA --MNA--> XA ==[Cp]== CKA        XA is the pumped node, CKA its clock
*   XA  --MPA--> OA                     OA is the stage output (next stage's input)
*   MNA  secondary NMOS of the dual switch, gate XB (complementary branch): conducts only
*        while XB is high, i.e. while XA is low and being charged, and opens as soon as the
*        clocks swap, so the next stage's node cannot flow back through the PMOS before it.
*   MPA  charge-transfer PMOS, n-well on OA (stage output, never the input side XA).
*   MXA  NMOS gate-control switch: pulls GA to the lower tap LA (the same branch's node one
*        stage below, low while XA is high, so Vsg = 2 VIN); gate signal XA.
*   MYA1/MYA2  PMOS gate-control switch to the upper tap UA (the same branch's node one
*        stage up, or the aux line at a chain end), gate signal VA (the upper tap's
*        complementary node), separate from MXA's: it conducts only while XA is low and
*        is off in the clock dead time. MYA2 (gate XA) is its cascode: GA swings 3 VIN
*        (lower tap to upper tap), and the cascode keeps every gate-source, gate-drain and
*        drain-source pair of both PMOS at or under 2 VIN (1.28 V at 0.64 V in).
* Ideal levels with VIN = 1 unit, stage k: XA in {k, k+1}; OA = k+1; LA in {k-1, k};
* UA in {k+1, k+2}; GA = k-1 (XA high) or k+2 (XA low).
*
* Ports:
*   INA INB  stage inputs (VIN for the first stage of a chain)
*   XA XB    pumped nodes (exported: taps for the neighbouring stages)
*   OA OB    stage outputs (branch outputs kept apart)
*   LA LB    lower taps (previous stage's node of the same branch; for a chain's first
*            stage the clock of the complementary branch, 0 while XA is high)
*   UA UB    upper taps (next stage's node of the same branch, or the aux line)
*   VA VB    gate signals of MYA1/MYB1 (the complement of UA/UB)
*   CKA CKB  clocks of the A and B pump capacitors (P1/P2 or P2/P1)
*   GND
*   BX       body of the gate-control NMOS MXA/MXB: GND in S1; VIN in S2-S4, whose transfer
*            gates rise to 3-5 VIN (the aux line at S4 and at S2 in parallel): MXA/MXB then
*            sit in an isolated p-well (the kit's isolbox: nBuLay under an n-well ring, ring
*            and p-well on VIN), so their drain stays within 1.5 V of the body
* Secondary NMOS body: switched to the lower of its source and drain (dynamic body bias, as
* in Kim, Mok and Kim, IEEE JSSC 50(2), 2015). MNA sits in its own isolated p-well PWA (the
* kit's isolbox, nBuLay under an n-well ring; the ring on INA, the drain, which is never
* below the p-well's switched level); MBA1 ties PWA to INA while XA is the higher side (XA high, the switch
* blocking), MBA2 ties it to XA while INA is the higher (XA low, the switch conducting).
* So the switch has its source as body while it conducts (no source-body bias; about 20x the
* current of a GND body with its source at 0.8 V), and no junction of the p-well is
* forward-biased by more than about 0.1 V (while the switch conducts both body switches
* are off and the gate's rise lifts the well a little: docs/design-notes.md). The p-well
* follows min(INA, XA), which moves by about the node's ripple and the switch drop in a
* period, so its capacitance adds little to the pumped node's stray.
* Parameters: transfer PMOS wp/lp, secondary NMOS wsn/lsn, gate-control NMOS wx/lx and PMOS
* wy/ly, pump capacitor side cs (um-valued) and count cm per branch.
.subckt vp_stage INA INB XA XB OA OB LA LB UA UB VA VB CKA CKB GND BX
+ wp=12u lp=0.13u ngp=4 wsn=20u lsn=0.5u ngs=4 wx=2u lx=0.5u wy=4u ly=0.13u cs=57.7u cm=2

* ---- branch A ----
* secondary NMOS: in subthreshold at Vgs = VIN; the core sets L = 1 um (lower threshold
* than 0.5 um, more current per gate area at ss 0 C); wsn per stage from the core; body
* switched (PWA, above)
XMNA INA XB XA PWA sg13_lv_nmos w={wsn} l={lsn} ng={ngs}
* body switches: 2 um x 0.5 um each; at Vgs = VIN they move the p-well (about 0.1 pF with
* the secondary's junctions) by the switch drop within a few percent of the half period
XMBA1 PWA XA INA PWA sg13_lv_nmos w=2u l=0.5u
XMBA2 PWA INA XA PWA sg13_lv_nmos w=2u l=0.5u
* transfer PMOS: Vsg = 2 VIN while conducting (about 2 uA/um at 50 mV, 0.3 V in), so 12 um
* keeps the drop near 20 mV at the series current; minimum L keeps its gate charge small
XMPA OA GA XA OA sg13_lv_pmos w={wp} l={lp} ng={ngp}
* gate-control pull-down to the lower tap at Vgs = 2 VIN: 2 um moves the 12 um gate
* (about 30 fF) within 10 ns
XMXA GA XA LA BX sg13_lv_nmos w={wx} l={lx}
* gate-control pull-up to the upper tap at Vsg = VIN, and its cascode (Vsg = 2 VIN);
* 4 um: at 0.3 V a PMOS at Vsg = VIN needs it to lift the gate 3 VIN within the phase;
* n-wells on the upper tap, the highest node either sees
XMYA1 NYA VA UA UA sg13_lv_pmos w={wy} l={ly}
XMYA2 GA XA NYA UA sg13_lv_pmos w={wy} l={ly}
* pump capacitor, top plate on the pumped node, bottom plate (Metal5) on the clock:
* about 10 pF at 1.5 fF/um2 with cs = 57.7 um, cm = 2
XCA XA CKA cap_cmim w={cs} l={cs} m={cm}

* ---- branch B (mirror) ----
XMNB INB XA XB PWB sg13_lv_nmos w={wsn} l={lsn} ng={ngs}
XMBB1 PWB XB INB PWB sg13_lv_nmos w=2u l=0.5u
XMBB2 PWB INB XB PWB sg13_lv_nmos w=2u l=0.5u
XMPB OB GB XB OB sg13_lv_pmos w={wp} l={lp} ng={ngp}
XMXB GB XB LB BX sg13_lv_nmos w={wx} l={lx}
XMYB1 NYB VB UB UB sg13_lv_pmos w={wy} l={ly}
XMYB2 GB XB NYB UB sg13_lv_pmos w={wy} l={ly}
XCB XB CKB cap_cmim w={cs} l={cs} m={cm}
.ends vp_stage
