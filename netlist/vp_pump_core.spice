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

* Secondary NMOS of every stage at L = 1 um: at ss 0 C its gate drive is only VIN and
* the 1 um device's lower threshold gave more current per gate area than 0.5 um there
* (core alone, ss_cold, 0.30 V, 0.5 MHz: settled VOUT 0.80 V against 0.65 V at the same
* widths, benches/review_core_series.sp; docs/design-notes.md). Widths grow up the chain
* with the source-body bias. Not isolated: in the VIN well (as MNo below) S2-S4's
* secondaries gave 0.89-0.94 V there but 4.5-4.7 uA from the parallel core at ff_hot.
* Last port of each stage: body of its gate-control NMOS, VIN (isolated p-well) in S2 and
* S4, whose transfer gates rise to the aux line.
* S1: lower tap = clock of the complementary branch (the first-stage reference: 0 while
* X1A is high); secondary source at VIN, little body effect: 30 um
XS1 VIN VIN X1A X1B O1A O1B P2 P1 X2A X2B X2B X2A P1 P2 GND GND vp_stage
+ wsn=30u ngs=6 lsn=1u
* S2: secondary source near 2 VIN, 0.6 V of source-body bias: 40 um (body effect)
XS2 O1A O1B X2A X2B S2OA S2OB X1A X1B TA TB TB TA P2 P1 GND VIN vp_stage
+ wsn=40u ngs=8 lsn=1u
* S3: fed through Sa (series) or Sb (parallel); lower taps L3A/L3B = X2A/X2B in series,
* the first-stage reference P2/P1 in parallel (selects in vp_rangesw); secondary source
* near 3 VIN: about 0.2 V of threshold lost at body GND, sized for it (60 um), isolated
* NMOS not used in this cut
XS3 S3IA S3IB X3A X3B O3A O3B L3A L3B X4A X4B X4B X4A P1 P2 GND GND vp_stage
+ wsn=60u ngs=12 lsn=1u
* S4: secondary source near 4 VIN, same reasoning as S3 (80 um)
XS4 O3A O3B X4A X4B O4A O4B X3A X3B AUXA AUXB AUXB AUXA P2 P1 GND VIN vp_stage
+ wsn=80u ngs=16 lsn=1u

* output connection: secondary NMOS of the chain end, S4 out -> VOUT, gated by the aux
* node that is high while X4 of the branch is high; only the aux swing (0.93 VIN) as gate
* drive with its source at VOUT: the chain's weakest switch at ss 0 C. Isolated NMOS
* (review O1): the kit's isolbox (nBuLay under an n-well ring) with the p-well and the
* ring on VIN, so the source-body bias is VOUT - VIN, not VOUT, and the gate (on the aux
* line, up to 1.8 V at 0.64 V) stays within 1.5 V of the body. One such device (5 um /
* 1 um in a 10 um isolbox, body on its source) passed the kit's KLayout DRC and the Magic
* and netgen LVS match (docs/design-notes.md). Body on VIN rather than on the source:
* with the body on VOUT the p-well's junction to O4A, and the lower threshold, let VOUT
* flow back at ff 70 C (core 3.5 uA). L = 1 um, 80 um (16 fingers of 5 um): core alone,
* ss_cold, 0.30 V, 0.5 MHz: 0.86 V at 200 us, still rising, 0.78 V with the body on GND (0.73 V at
* 60 um); 120 um with the body on GND gave no more and cost 0.3 uA at ff_hot.
* It is kept, not replaced by S4's transfer PMOS alone: without it the PMOS conducts
* backwards through the dead time (its upper tap is low then), 55 uA peaks, and the
* parallel core delivered 4.3 uA instead of 10.6 uA (docs/design-notes.md)
XNOA O4A AUXB VOUT VIN sg13_lv_nmos w=80u l=1u ng=16
XNOB O4B AUXA VOUT VIN sg13_lv_nmos w=80u l=1u ng=16

* aux stage: cross-coupled NMOS from VOUT, 3 pF a branch (44.7 um side at 1.5 fF/um2):
* the gates of MNo and MNc (80 um x 1 um each) hang on each aux node, and 3 pF keeps its
* swing near 0.9 VIN; the NMOS is 8 um at L = 0.5 um to refill the aux low level toward VOUT
* against the tap charge drawn each cycle (at Vgs = VIN); in the isolated p-well on VIN
* with MNo (drain and gate on the aux line, up to 1.8 V at 0.64 V; 5.8 uA from the core at
* ff_hot against 3.5 uA with only MNo and MNc isolated). 4 um and 20 um both gave less at
* ff_hot than 8 um (1.8 and 3.1 uA, body on GND): too little refill, or too much leakage
* back to VOUT from the high aux node
XNXA VOUT AUXB AUXA VIN sg13_lv_nmos w=8u l=0.5u ng=2
XNXB VOUT AUXA AUXB VIN sg13_lv_nmos w=8u l=0.5u ng=2
XCXA AUXA P1 cap_cmim w=44.7u l=44.7u
XCXB AUXB P2 cap_cmim w=44.7u l=44.7u
* Wire loads, the bottom-plate stray of every cap_cmim and the isolated regions'
* capacitance to the substrate are not in this schematic: the core is drawn
* (layout/vp_pump_core.py) and every bench simulates its extracted netlist, where they
* are. The schematic is the LVS reference only.

* range switches, chain-1 output, tap selects
XRS S2OA S2OB S3IA S3IB X2A X2B X3A X3B AUXA AUXB L3A L3B TA TB P1 P2 VIN VOUT GND SER_H
+ PAR_H vp_rangesw
.ends vp_pump_core
