* vp_pump_core: 4 dual-branch stages (S1..S4), one aux stage, range and tap switches.
*
* Series (SER_H = PAR_H = 0):
*   VIN -> S1 -> S2 -> Sa -> S3 -> S4 -> MNo -> VOUT            ideal no-load 5 VIN
* Parallel (SER_H = PAR_H = VOUT):
*   VIN -> S1 -> S2 -> MNc -> Sc -> VOUT                           ideal no-load 3 VIN
*   VIN -> Sb -> S3 -> S4 -> MNo -> VOUT
* Pumped nodes and clocks: X1A X3A AUXA and X2B X4B on P1; X2A X4A AUXB and X1B X3B on P2
* (each phase carries 4 x 10 pF + 3 pF; 86 pF in all). Sk's transfer PMOS passes charge
* from XkA to the next stage. Taps (branch A; B is the mirror):
*   lower tap of Sk = X(k-1)A (low while XkA is high, so the transfer PMOS gets
*     Vsg = 2 VIN, not VIN: about 50x the current at 0.3 V in); S1: P2, the first-stage
*     reference;
*     S3: X2A in series, P2 in parallel (S3 then starts a chain; selects in vp_rangesw)
*   upper tap of Sk = X(k+1)A with gate signal X(k+1)B; S4: AUXA/AUXB;
*     S2: X3A/X3B in series, AUXA/AUXB in parallel (tap selects in vp_rangesw)
* The aux stage is pumped from VOUT and unloaded: AUXA/AUXB swing VOUT .. VOUT + VIN and
* give the chain ends their upper taps and the gates of the chain-end secondary NMOS
* (MNo here, MNc in vp_rangesw).
.include netlist/vp_stage.spice
.include netlist/vp_rangesw.spice

.subckt vp_pump_core VIN VOUT GND P1 P2 SER_H PAR_H

* Secondary NMOS of every stage at L = 1 um (lower threshold than 0.5 um: more current per
* gate area in subthreshold), each in its own isolated p-well with its body switched to
* the lower of its source and drain (vp_stage): the body-on-source current with no junction
* forward-biased. Sized for the current at ss 0 C (core alone, series, schematic,
* benches/review_core_series.sp at 0.30 V, 0.35 MHz, 0.5 uA): with the switched body the
* earlier 30 / 40 / 60 / 80 um (S1-S4) left 2 / 1 / 4 / 9 mV across the links and VOUT
* 1.104 V, the half widths below 5 / 5 / 9 / 11 mV and 1.106 V (less gate charge on the
* pumped nodes: review E7); the width grows up the chain, where the gate drive has the
* ripple of two nodes less. 5 um fingers.
* Last port of each stage: body of its gate-control NMOS, VIN (isolated p-well) in S2-S4,
* whose transfer gates rise to 3-5 VIN.
* S1: lower tap = clock of the complementary branch (the first-stage reference: 0 while
* X1A is high); 20 um
XS1 VIN VIN X1A X1B O1A O1B P2 P1 X2A X2B X2B X2A P1 P2 GND GND vp_stage
+ wsn=20u ngs=4 lsn=1u
* S2: 20 um
XS2 O1A O1B X2A X2B S2OA S2OB X1A X1B TA TB TB TA P2 P1 GND VIN vp_stage
+ wsn=20u ngs=4 lsn=1u
* S3: fed through Sa (series) or Sb (parallel); lower taps L3A/L3B = X2A/X2B in series,
* the first-stage reference P2/P1 in parallel (selects in vp_rangesw); 30 um
XS3 S3IA S3IB X3A X3B O3A O3B L3A L3B X4A X4B X4B X4A P1 P2 GND VIN vp_stage
+ wsn=30u ngs=6 lsn=1u
* S4: 40 um
XS4 O3A O3B X4A X4B O4A O4B X3A X3B AUXA AUXB AUXB AUXA P2 P1 GND VIN vp_stage
+ wsn=40u ngs=8 lsn=1u

* output connection: secondary NMOS of the chain end MNo, S4 out -> VOUT, gated by the aux
* node that is high while X4 of the branch is high; only the aux swing (0.93 VIN) as gate
* drive. Isolated p-well (ring on VOUT, never below the p-well) with the body switched to
* the lower of O4A and VOUT by MBo1/MBo2 as in the stages: the body is O4A, its source,
* while it conducts, and VOUT while O4A falls below VOUT in the dead time, so neither the
* p-well junction nor a zero-bias channel lets VOUT flow back (a body fixed on VOUT did:
* core parallel 3.5 uA at ff_hot). Gate on the aux line, at most VIN above the body.
* It is kept, not replaced by S4's transfer PMOS alone: without it the PMOS conducts
* backwards through the dead time (its upper tap is low then), 55 uA peaks, and the
* parallel core delivered 4.3 uA instead of 10.6 uA (docs/design-notes.md).
* 40 um x 1 um (half the earlier 80 um): 19 mV from X4A to VOUT at ss 0 C, 0.30 V,
* 0.35 MHz (with S4's transfer PMOS); at 0.26 V the drop there is S4's PMOS, not MNo
* (80 um and 6 pF aux caps gave the same 268 mV; docs/design-notes.md)
XNOA O4A AUXB VOUT PWOA sg13_lv_nmos w=40u l=1u ng=8
XBOA1 PWOA O4A VOUT PWOA sg13_lv_nmos w=2u l=0.5u
XBOA2 PWOA VOUT O4A PWOA sg13_lv_nmos w=2u l=0.5u
XNOB O4B AUXA VOUT PWOB sg13_lv_nmos w=40u l=1u ng=8
XBOB1 PWOB O4B VOUT PWOB sg13_lv_nmos w=2u l=0.5u
XBOB2 PWOB VOUT O4B PWOB sg13_lv_nmos w=2u l=0.5u

* aux stage: cross-coupled NMOS from VOUT, 3 pF a branch (44.7 um side at 1.5 fF/um2):
* the gates of MNo and MNc (40 um x 1 um each) hang on each aux node, and 3 pF keeps its
* swing near 0.9 VIN;
* the NMOS (8 um at L = 0.5 um) refills the aux low level toward VOUT against the tap
* charge drawn each cycle, at Vgs = VIN; isolated p-well (ring on VOUT) with its body
* switched to the lower of VOUT and the aux node (the aux node's low level, VOUT, while it
* conducts). 4 um and 20 um both gave less at ff_hot than 8 um with the body on GND (1.8
* and 3.1 uA against 5.4 uA)
XNXA VOUT AUXB AUXA PWXA sg13_lv_nmos w=8u l=0.5u ng=2
XBXA1 PWXA VOUT AUXA PWXA sg13_lv_nmos w=2u l=0.5u
XBXA2 PWXA AUXA VOUT PWXA sg13_lv_nmos w=2u l=0.5u
XNXB VOUT AUXA AUXB PWXB sg13_lv_nmos w=8u l=0.5u ng=2
XBXB1 PWXB VOUT AUXB PWXB sg13_lv_nmos w=2u l=0.5u
XBXB2 PWXB AUXB VOUT PWXB sg13_lv_nmos w=2u l=0.5u
XCXA AUXA P1 cap_cmim w=44.7u l=44.7u
XCXB AUXB P2 cap_cmim w=44.7u l=44.7u
* Wire loads and the bottom-plate stray of every cap_cmim are not in this schematic: the
* core is drawn (layout/vp_pump_core.py) and every bench simulates its extracted netlist,
* where they are. The isolated p-wells' junctions to their nBuLay and ring are in neither
* (Magic gives the p-well nets only their wires' capacitance; docs/design-notes.md). The
* schematic is the LVS reference only.

* range switches, chain-1 output, tap selects
XRS S2OA S2OB S3IA S3IB X2A X2B X3A X3B AUXA AUXB L3A L3B TA TB P1 P2 VIN VOUT GND SER_H
+ PAR_H vp_rangesw
.ends vp_pump_core
