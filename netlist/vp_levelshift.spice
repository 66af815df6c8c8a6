* vp_levelshift: RANGE level shifter with break-before-make range drives and a VOUT-good hold.
*
* Ports: VIN (0.26-0.64 V, supplies only the RANGE input inverter), VOUT (0 at cold start,
* 1.10 V settled, at most 1.25 V; supplies everything else), GND, RANGE (static, VIN-referred,
* 0 = series, VIN = parallel, only high when VIN >= 0.40 V), SER_H (gate of the series PMOS
* switch Sa: 0 = closed, VOUT = open), PAR_H (parallel drives Sb/Sc: 0 = open, VOUT = closed).
*
* Function:
*   GOOD = VOUT above about 0.75 V. While GOOD is low both outputs are held at 0 V (series),
*   whatever RANGE is: every output pull-down is on, the pull-ups are off.
*   REQ  = lifted RANGE AND GOOD
*   PAR_H = REQ AND dSER,  dSER = SER_H delayed on its rising edge (dead time, series -> parallel)
*   SER_H = REQ OR  dPAR,  dPAR = PAR_H delayed on its falling edge (dead time, parallel -> series)
*   PAR_H high needs REQ high, which already forces SER_H high: the two links are never closed
*   together (SER_H low and PAR_H high) at any state of the delay cells.
*
* Blocks:
*   1. RANGE input inverter on VIN: RB = not RANGE (VIN level).
*   2. Ratioed cross-coupled PMOS latch on VOUT: each pull-up is a short PMOS switch under a
*      chain of long, narrow PMOS held on (gates at GND, about 0.1 uA at Vsg 1.1 V, strong
*      inversion) against L = 1 um NMOS pull-downs, the low-threshold length of the kit.
*      RB can be as low as 0.26 V (series at the bottom of the window), so the RB side is wide;
*      both pull-downs are stacked pairs to cut their off-state leakage (the latch's only
*      static current). Node A = not lifted RANGE.
*   3. VOUT-good detector: a two-PMOS diode stack's current against a fraction of a
*      resistor-set nA reference (weak-inversion beta multiplier on rhigh), trip near 0.75 V.
*   4. Delay cells: an inverter whose short PMOS (SER side) or NMOS (PAR side) switch is
*      starved by a chain of long devices held on, charging / discharging a cap_cmim; the
*      chain works at Vgs = VOUT in strong inversion, so the dead time spreads about 2x over
*      corners, not with the leakage. Each slow node drives two restoring inverters.
*   Stacks: no inner node of a series chain hangs on switched gates alone. The first
*   circuit switched every device of its 4- and 8-long chains; with the chain off, an inner
*   node had only the gates' channel charge to hold it, and the PSP model drove it to -8 V
*   (ds1) and +2.7 V (dp7) at the range change (design notes). Held-on chains keep every
*   inner node at its rail, and the one switch is short (0.075 um2 of channel), so the
*   charge it injects into its source node moves that node by tens of mV.
*   5. Output drivers sized for about 1 pF of switch gate each (edges about 10-30 ns).
*
* Sizing notes: logic NMOS at L = 0.13 um (lowest off-current of the kit's lv NMOS per um),
* logic PMOS at L = 0.5 um (about 8x less off-current than L = 0.13 um, still 45 uA/um on).
* sg13_lv stress: every device sees at most VOUT (<= 1.25 V) across any terminal pair.

.subckt vp_levelshift VIN VOUT GND RANGE SER_H PAR_H

* ---- 1. RANGE input inverter on VIN: RB = not RANGE ----
* PMOS 2 um: Vsg = VIN >= 0.26 V charges the 100 fF gate load of the latch RB pair;
* NMOS: RANGE high is >= 0.40 V, 0.5 um is ample
XIP RB RANGE VIN VIN sg13_lv_pmos w=2u l=0.13u
XIN RB RANGE GND GND sg13_lv_nmos w=0.5u l=0.13u
XWRB RB GND cparasitic c=3f   ; RB run to the latch, about 30 um of metal

* ---- 1b. cold-start hold, supplied from VIN: K = not VOUT (VIN level) ----
* While VOUT is below about VIN/2 the VOUT-domain drivers are not powered, and the pump's
* clock ripple coupled through the range switches' gates floated SER_H and PAR_H up to
* about 0.1 V at VOUT = 0 (whole-IP low_range run, tt 0.30 V): 0.1 V less gate drive on
* the series PMOS Sa slowed the start-up several-fold. K pulls both outputs to GND until
* VOUT passes about VIN/2; with VOUT above VIN the inverter's PMOS is off with its gate
* above its source, so it draws nothing in use.
XKP K VOUT VIN VIN sg13_lv_pmos w=1u l=0.13u     ; on while VOUT < VIN - |Vth|
XKN K VOUT GND GND sg13_lv_nmos w=0.3u l=0.5u    ; K low once VOUT is up
XKS SER_H K GND GND sg13_lv_nmos w=1u l=0.13u    ; SER_H hold-down at cold start
XKQ PAR_H K GND GND sg13_lv_nmos w=1u l=0.13u    ; PAR_H hold-down at cold start
XWK K GND cparasitic c=2f

* ---- 2. level-shift latch on VOUT: A = not lifted RANGE, B = lifted RANGE ----
* latch pull-ups: W 0.15 um, 4 x L 10 um held on (L 40 um, about 0.1 uA at Vsg 1.1 V, 0.13 uA
* at 1.25 V, weak enough for a 0.26 V gate on the RB pair at ss 0 C) above a short switch
* (L 0.5 um: little channel charge, so la4/lb4 stay within tens of mV of VOUT when it turns
* off; the chain's inner nodes sit at VOUT whatever the latch state)
XLPA1 la1 GND VOUT VOUT sg13_lv_pmos w=0.15u l=10u
XLPA2 la2 GND la1 VOUT sg13_lv_pmos w=0.15u l=10u
XLPA3 la3 GND la2 VOUT sg13_lv_pmos w=0.15u l=10u
XLPA4 la4 GND la3 VOUT sg13_lv_pmos w=0.15u l=10u
XLPAS A B la4 VOUT sg13_lv_pmos w=0.15u l=0.5u     ; the latch switch, gate B
XLPB1 lb1 GND VOUT VOUT sg13_lv_pmos w=0.15u l=10u
XLPB2 lb2 GND lb1 VOUT sg13_lv_pmos w=0.15u l=10u
XLPB3 lb3 GND lb2 VOUT sg13_lv_pmos w=0.15u l=10u
XLPB4 lb4 GND lb3 VOUT sg13_lv_pmos w=0.15u l=10u
XLPBS B A lb4 VOUT sg13_lv_pmos w=0.15u l=0.5u     ; the latch switch, gate A
* A pull-down, gate RANGE (>= 0.40 V when high): stacked pair L 1 um, about 1 uA at ss 0 C
XLNA1 A RANGE lna GND sg13_lv_nmos w=1u l=1u
XLNA2 lna RANGE GND GND sg13_lv_nmos w=1u l=1u
* B pull-down, gate RB (down to 0.26 V): stacked pair L 1 um, 6 um wide, about 0.3 uA at
* 0.26 V ss 0 C against the latch PMOS; off-state leakage of the pair is the latch's static draw
XLNB1 B RB lnb GND sg13_lv_nmos w=6u l=1u ng=2
XLNB2 lnb RB GND GND sg13_lv_nmos w=6u l=1u ng=2
XWA A GND cparasitic c=2f   ; latch nodes, about 20 um of metal
XWB B GND cparasitic c=2f

* ---- 3. VOUT-good detector: ZG high above the trip; Y = not GOOD, GD = GOOD, GB = not GOOD ----
* The trip is the voltage of a two-PMOS diode stack at a current set by a kit resistor, not
* a leakage (review D3). A weak-inversion beta multiplier (NMOS 1 : 2, rhigh about 20 Mohm)
* makes Ib = n Vt ln 2 / R, about 1.1 nA at tt 27 C; the stack XS1-XS2 from VOUT has a
* foot current limit of Ib (XSL), and the copy XGM of its top device (about the stack's
* current) works against a sink of Ib/2 (XGS) at ZG. ZG rises when the stack passes Ib/2:
* VOUT_trip = Vsg(XS1) + Vsg(XS2, body on VOUT) at Ib/2. Long PMOS at this current sit near
* their threshold, where Vsg moves only about -0.6 mV/K; the process corners move it by
* about +-0.15 V (review_ls_good runs in docs/design-notes.md). Above the trip the stack is held at Ib by XSL, so the
* detector draws about 3.5 Ib whatever VOUT is (twice that at ff 70 C, where the NMOS diode
* sits at about Vt and its copies carry more: design notes). All NMOS mirror devices are 0.5 um / 4 um
* fingers (ratios by finger count; a narrower sink did not track at ff).
XBP1 bn1 bn1 VOUT VOUT sg13_lv_pmos w=1u l=4u        ; multiplier PMOS mirror, L 4 um for output resistance
XBP2 bn2 bn1 VOUT VOUT sg13_lv_pmos w=1u l=4u
XBN1 bn2 bn2 GND GND sg13_lv_nmos w=1u l=4u ng=2     ; 2 fingers: the diode, Ib
XBN2 bn1 bn2 bnr GND sg13_lv_nmos w=2u l=4u ng=4     ; 4 fingers: K = 2, n Vt ln 2 across XBR
XBR bnr GND GND rhigh w=0.5u l=169u b=39             ; 40 x 169 um: about 20 Mohm (1360 ohm/sq)
* start-up: XSU feeds the NMOS diode while SU is low; SU starts at 0 V with every node at
* cold start and is pulled to VOUT by a copy of the loop's PMOS once the loop runs, which
* turns XSU off; only the off NMOS XSUL's leakage (pA) loads it afterwards, so it costs no
* static current, and it pulls SU back down (slowly) should the loop ever stop
XSU bn2 SU VOUT VOUT sg13_lv_pmos w=0.5u l=1u        ; starts the loop within 10 us at VOUT 0.40 V, ss 0 C
XSUM SU bn1 VOUT VOUT sg13_lv_pmos w=1u l=4u         ; copy of XBP1: Ib into SU once running
XSUL SU GND GND GND sg13_lv_nmos w=0.15u l=10u       ; off: leakage pull-down of SU
XCSU SU GND cap_cmim w=3u l=3u                       ; 13.5 fF: SU stays low while VOUT ramps (gate coupling lifted it to 0.23 V at ss 0 C)
XWSU SU GND cparasitic c=1f
XS1 ns1 ns1 VOUT VOUT sg13_lv_pmos w=0.15u l=10u     ; stack, top diode
XS2 ns2 ns2 ns1 VOUT sg13_lv_pmos w=0.15u l=10u      ; stack, second diode; body on VOUT adds its body effect (about 50 mV)
XSL ns2 bn2 GND GND sg13_lv_nmos w=1u l=4u ng=2      ; foot limit, Ib
XSC VOUT ns1 cap_cmim w=3u l=3u                      ; 13.5 fF: ns1 follows fast VOUT ramps, so XGM stays off on them
XGM ZG ns1 VOUT VOUT sg13_lv_pmos w=0.15u l=10u      ; copy of XS1
XGS ZG bn2 GND GND sg13_lv_nmos w=0.5u l=4u ng=1     ; 1 finger: sink Ib/2
XWBN1 bn1 GND cparasitic c=2f
XWBN2 bn2 GND cparasitic c=2f
XWNS1 ns1 GND cparasitic c=1f
XWNS2 ns2 GND cparasitic c=1f
XGYP Y ZG VOUT VOUT sg13_lv_pmos w=0.3u l=0.5u   ; Y = not ZG
XGYN Y ZG GND GND sg13_lv_nmos w=0.3u l=0.5u
XWZG ZG GND cparasitic c=1f
* restoring inverters; NMOS at L 0.13 um and PMOS 0.3/0.5 um so that the on PMOS beats the
* off NMOS leakage down to VOUT of about 0.1 V at ff 70 C (an L 0.5 um NMOS did not)
XP3 GD Y VOUT VOUT sg13_lv_pmos w=0.3u l=0.5u
XN3 GD Y GND GND sg13_lv_nmos w=0.15u l=0.13u
XP4 GB GD VOUT VOUT sg13_lv_pmos w=0.3u l=0.5u
XN4 GB GD GND GND sg13_lv_nmos w=0.3u l=0.13u
XWY Y GND cparasitic c=1f
XWGD GD GND cparasitic c=1f
XWGB GB GND cparasitic c=2f

* ---- REQ = NOR(A, GB) = lifted RANGE AND GOOD ----
XRP1 rq1 GB VOUT VOUT sg13_lv_pmos w=0.3u l=0.5u
XRP2 REQ A rq1 VOUT sg13_lv_pmos w=0.3u l=0.5u
XRN1 REQ GB GND GND sg13_lv_nmos w=0.3u l=0.13u
XRN2 REQ A GND GND sg13_lv_nmos w=0.3u l=0.13u
XWREQ REQ GND cparasitic c=2f

* ---- SER side: SERB = NOR(REQ, dPAR); SER_H = not SERB ----
XSP1 sp1 REQ VOUT VOUT sg13_lv_pmos w=0.6u l=0.5u
XSP2 SERB DPAR sp1 VOUT sg13_lv_pmos w=0.6u l=0.5u
XSN1 SERB REQ GND GND sg13_lv_nmos w=0.3u l=0.13u
XSN2 SERB DPAR GND GND sg13_lv_nmos w=0.3u l=0.13u
* driver: 1 pF switch gate; PMOS 2 um L 0.5 um about 90 uA, NMOS 1 um about 300 uA at 1.1 V
XSDP SER_H SERB VOUT VOUT sg13_lv_pmos w=2u l=0.5u
XSDN SER_H SERB GND GND sg13_lv_nmos w=1u l=0.13u
XWSERB SERB GND cparasitic c=2f
XWSER SER_H GND cparasitic c=5f   ; output run to the pin, about 50 um

* ---- PAR side: PARB = NAND(REQ, dSER); PAR_H = not PARB ----
XPP1 PARB REQ VOUT VOUT sg13_lv_pmos w=0.3u l=0.5u
XPP2 PARB DSER VOUT VOUT sg13_lv_pmos w=0.3u l=0.5u
XPN1 PARB REQ pn1 GND sg13_lv_nmos w=0.6u l=0.13u
XPN2 pn1 DSER GND GND sg13_lv_nmos w=0.6u l=0.13u
XPDP PAR_H PARB VOUT VOUT sg13_lv_pmos w=2u l=0.5u
XPDN PAR_H PARB GND GND sg13_lv_nmos w=1u l=0.13u
XWPARB PARB GND cparasitic c=2f
XWPAR PAR_H GND cparasitic c=5f   ; output run to the pin, about 50 um

* ---- delay dSER: DS rises slowly after SER_H rises (SERB falls), falls fast ----
* starved pull-up: W 0.15 um, 4 x L 10 um held on (gates at GND), about 90 nA at Vsg 1.1 V
* into CDS, through a short switch at the bottom (its source ds4 rests at VOUT)
XDSP1 ds1 GND VOUT VOUT sg13_lv_pmos w=0.15u l=10u
XDSP2 ds2 GND ds1 VOUT sg13_lv_pmos w=0.15u l=10u
XDSP3 ds3 GND ds2 VOUT sg13_lv_pmos w=0.15u l=10u
XDSP4 ds4 GND ds3 VOUT sg13_lv_pmos w=0.15u l=10u
XDSPS DS SERB ds4 VOUT sg13_lv_pmos w=0.15u l=0.5u   ; switch, L 0.5 um: little injected charge
XDSN DS SERB GND GND sg13_lv_nmos w=0.3u l=0.13u
XCDS DS GND cap_cmim w=11.5u l=11.5u   ; 0.2 pF: about 1.2 us to VOUT/2 at tt (design value)
XDSI1P DSB DS VOUT VOUT sg13_lv_pmos w=0.3u l=0.5u   ; beats the off NMOS leakage at low VOUT
XDSI1N DSB DS GND GND sg13_lv_nmos w=0.15u l=0.13u
XDSI2P DSER DSB VOUT VOUT sg13_lv_pmos w=0.3u l=0.5u
XDSI2N DSER DSB GND GND sg13_lv_nmos w=0.3u l=0.13u
XWDSB DSB GND cparasitic c=1f
XWDSER DSER GND cparasitic c=2f

* ---- delay dPAR: DP falls slowly after PAR_H falls (PARB rises), rises fast ----
* starved pull-down: a short switch at the top (its source dp0 rests at GND) over W 0.15 um,
* 8 x L 10 um held on (gates at VOUT), about 0.24 uA at Vgs 1.1 V out of CDP; their gate
* tunnelling is the block's largest static draw (about 4 nA tt, 21 nA ff 70 C: design notes)
XDPP DP PARB VOUT VOUT sg13_lv_pmos w=0.6u l=0.5u
XDPNS DP PARB dp0 GND sg13_lv_nmos w=0.15u l=0.5u    ; switch, L 0.5 um: little injected charge
XDPN1 dp0 VOUT dp1 GND sg13_lv_nmos w=0.15u l=10u
XDPN2 dp1 VOUT dp2 GND sg13_lv_nmos w=0.15u l=10u
XDPN3 dp2 VOUT dp3 GND sg13_lv_nmos w=0.15u l=10u
XDPN4 dp3 VOUT dp4 GND sg13_lv_nmos w=0.15u l=10u
XDPN5 dp4 VOUT dp5 GND sg13_lv_nmos w=0.15u l=10u
XDPN6 dp5 VOUT dp6 GND sg13_lv_nmos w=0.15u l=10u
XDPN7 dp6 VOUT dp7 GND sg13_lv_nmos w=0.15u l=10u
XDPN8 dp7 VOUT GND GND sg13_lv_nmos w=0.15u l=10u
XCDP DP GND cap_cmim w=18u l=18u   ; 0.49 pF: about 1.1 us to VOUT/2 at tt (design value)
XDPI1P DPB DP VOUT VOUT sg13_lv_pmos w=0.3u l=0.5u   ; beats the off NMOS leakage at low VOUT
XDPI1N DPB DP GND GND sg13_lv_nmos w=0.15u l=0.13u
XDPI2P DPAR DPB VOUT VOUT sg13_lv_pmos w=0.3u l=0.5u
XDPI2N DPAR DPB GND GND sg13_lv_nmos w=0.3u l=0.13u
XWDPB DPB GND cparasitic c=1f
XWDPAR DPAR GND cparasitic c=2f

.ends vp_levelshift
