# Design notes: failures, causes and fixes

Each entry: what failed, why, and what was changed. Figures name the run that made them
(scratch block runs are plain ngspice decks at the stated corner, not committed; bench
runs are `signoff sim signoff/velvet_pump.toml BENCH --corner C`). All figures here are
from schematics unless said otherwise.

## Kit and simulator

- **Wide single fingers do not scale in the lv MOS model.** A 64 um / 0.3 um single-finger
  PMOS gave 2.7 nA at |Vgs| = 0.3 V (tt), against 2.3 uA for the same width as ng = 8
  (DC run, tt 27 C); a 40 um / 1 um NMOS gave 104 uA single-finger against 47 uA as
  ng = 8. Fix: every device keeps W/ng at or below 5 um (oscillator, level shifter and
  driver netlists were changed; the pump core was written that way).
- **A subcircuit parameter named `ln`** collided with ngspice's ln() and the netlist did
  not parse. Fix: the stage's parameters are `wsn`/`lsn`.

- **"Timestep too small ... trouble with node vinp" from cold at 0.64 V (tt) and at
  0.50 V (ss_cold, ff_hot)** stopped stress, limiter_step, trim, high_range and
  function_window runs 1-28 us in (first whole `signoff run`, default charge tolerance).
  Tried on the stress deck at tt, 0.64 V, each to the failure or to 6-14 us: gmin 1e-15,
  trapezoidal integration, reltol 1e-3, rshunt 1e12, abstol 1e-14 with vntol 1e-7,
  itl4 100, maxord 3, the VIN decoupling as plain capacitors, the driver's n-well NWD clamped
  toward VIN (PMOS diode 1 or 4 um) or decoupled with 2 pF: all still failed, at
  1.9-10.8 us. The driver's wells tied to VIN ran past 6 us but failed at 10.8 us. A
  junction sweep of the 160 um driver PMOS (DC, forward bias 0-0.6 V) is smooth. Fix:
  `chgtol=1e-15` in `[spice]` (1e-16 also ran): the stress deck ran 14 us at tt 0.64 V,
  function_window ff_hot 20 us and high_range ss_cold 10 us. Cost: about 890 time points
  per us against about 500 with the default (1220 at 1e-16), so whole-IP runs take about
  1.8x longer.

## Pump core (vp_pump_core, vp_stage, vp_rangesw)

- **Lower tap on the complementary node gave the transfer PMOS only VIN of gate drive**
  (about 30 nA/um at 0.30 V); loaded VOUT was 0.25 V at 40 us (tt, block run, ideal
  clocks through 1 kohm). Fix: the lower tap is the same branch's node one stage below
  (2 VIN of drive), S1 referenced to the complementary clock, and the PMOS gate-control
  switch cascoded because its gate swings 3 VIN.
- **Sa too narrow for cold start**: 4 um with about VIN of gate drive left S3's input at
  0.06 V. Fix: 20 um.
- **Aux stage starved, parallel tap selects half on in series** (review O3): a 2 um,
  L = 1 um aux NMOS with 1 pF let the aux low level sag 0.1 V below VOUT, and a tap-select
  gate pulled up by a PMOS gated from VOUT turned off once the aux rail fell below VOUT,
  draining aux into X3; no-load VOUT stalled at 0.97 V. Fix: aux NMOS 8 um at L = 0.5 um,
  2 pF a branch, a latched pull-up plus a weak always-on one on the select gate rail.
  Settled VOUT at 0.30 V, 0.5 uA went from 0.872 V to 1.085 V (tt block run).
- **Parallel chains unbalanced** (4.6 against 7.3 uA): MNc at 40 um against MNo at 60 um.
  Fix: both 60 um (with the aux fix): 7.54 and 8.31 uA, 9.7% apart (tt, 0.50 V, 3 MHz,
  VOUT held at 1.00 V, block run).
- **Open: series mode at ss_cold.** From 0.85 V, VOUT decays to 0.48 V in 200 us at
  0.30 V, 0.5 uA; no-load VOUT reaches 0.52 V at 150 us (ss 0 C block runs). Cause: the
  output end is starved: S4's transfer PMOS gets 0.34 V of gate drive and the output NMOS
  MNo 0.26 V (aux swings 0.33-0.60 V while VOUT is 0.34 V). Candidate fixes: isolated NMOS
  for MNo (review O1), more gate drive at the chain end, a start-up bypass.

Second round on the core (review D1, O1, O3; runs below are schematic; "core series" is
`signoff sim review/review.toml review_core_series --corner ss_cold --at vdd=0.30`, the
core alone with two-phase clocks of 0 to VIN at 0.5 MHz, 10 ns edges, 20 ns dead time,
2 kohm each, VIN through 1 kohm, 100 pF + 0.5 uA, 200 us from VOUT = 0.85 V; "core
parallel" is `signoff sim signoff/vp_pump_core.toml core --corner C`, 0.50 V, 1.5 MHz,
VOUT held at 1.00 V; variants were scratch copies of the netlists run with the same decks).

- **Core series at ss_cold: 0.587 V and falling** (0.83 mV/us at 200 us) with the landed
  core. Per-stage drop (branch A, voltage from one pumped node to the next at the end of
  its conduction half period): 24 / 80 / 141 / 159 / 329 mV for VIN -> X1, X1 -> X2,
  X2 -> X3, X3 -> X4, X4 -> VOUT. Cause: every secondary NMOS has only VIN (0.30 V) of gate
  drive with its source at 1-4 VIN over a GND body, and the output NMOS MNo only the aux
  swing; at ss 0 C all sit deep in subthreshold, worse up the chain.
- **Attempt: secondary NMOS gated from its own transfer-PMOS gate** (GA swings 3 VIN, so
  2 VIN on and -VIN off): the chain collapsed, VOUT 0.044 V (core series). GA is driven by
  2-4 um gate-control switches, the PMOS pull-up at only VIN of drive; the 20-60 um
  secondaries' gates (0.1-0.3 pF) made GA swing only 0.1-0.2 V at ss 0 C. Reverted.
- **Attempt: secondary NMOS gated from the next stage's node** (X(k+1)A: 2 VIN on, but VIN
  of reverse drive once XkA rises): VOUT 0.147 V at ss_cold and 1.04 V against 1.09 V at
  tt 0.30 V (core series): it conducts backwards at every edge. Reverted.
- **Attempt: no output NMOS, S4's transfer PMOS straight into VOUT** (2 VIN of drive from
  its lower tap X3): core series 0.65 V at ss_cold (0.59 V before), but the core parallel
  at tt fell from 10.6 to 4.3 uA. Cause: the transfer PMOS stays on through the dead time
  (its pull-down NMOS is gated by X4A, which falls only to X3A + VIN, and its upper tap
  is low then), so VOUT flows back into X4A at 55-60 uA for about 60 ns at each P2 fall
  (0 V sources put into a scratch copy). Giving it a DC upper tap (AUXR) did not help
  (7.3 uA): the pull-up then has only VIN of drive; gating the pull-down from X3B as well
  gave 0.89 V at ss_cold but 5.7 uA at tt. MNo stays: it is what opens at the P2 fall.
- **Secondary NMOS at L = 1 um**: at the same widths, core series at ss_cold 0.80 V
  against 0.65 V at L = 0.5 um (lower threshold; the body effect still there). Widths
  30 / 40 / 60 / 80 um (S1-S4) for 0.86 V; 60 / 100 / 140 um gave 0.98 V but about 2 pF
  of gate on X4B (alpha), so not taken. MNo and MNc at 80 um x 1 um: 0.78 V (60 um x
  0.5 um: 0.73 V; 120 um: 0.78 V and 0.3 uA less in core parallel at ff_hot).
- **Isolated NMOS, one device checked**: a 5 um / 1 um sg13_lv_nmos PCell, body on its
  source through a ptap1, inside the kit's isolbox PCell (10 um, wellwidth 1.05 um,
  contact ring "O"; its Recog.diode shape deleted, since the PCell draws it even with
  diode_layer "nil"), Metal1 labels D G S NW: kit KLayout DRC clean and the Magic/netgen
  LVS match pass (`signoff run --only drc,lvs` on a scratch analog configuration of that
  one cell); Magic extracts `sg13_lv_nmos` with the isolated p-well as its body, and the
  ring and nBuLay as a separate well net. First draw: the Metal1 pin of the ring lay
  0.1 um outside its metal (Pin.e); the first LVS had the source strap over the drain
  (D and S shorted). The scratch script is not committed; the core's layout script will
  draw the same structure.
- **Isolated MNo and MNc with the body on their source (VOUT side)**: core series 0.85 V
  at ss_cold, but core parallel at ff_hot 3.5 uA (5.4 uA with the body on GND): the
  zero-body-bias threshold and the p-well's junction to O4A let VOUT flow back while O4A
  follows X4A down in the dead time. Body on the input side (O4A): 3.6 uA. Body on VIN
  (p-well and ring on VIN; source-body bias VOUT - VIN): 5.0 uA with MNo and MNc, 3.5 uA
  with MNo alone (the chains split), 5.8 uA with the aux NMOS in the same well. Taken:
  MNo, MNc and the aux NMOS isolated on VIN, core series 0.867 V at ss_cold (still rising
  0.3 mV/us at 200 us); per-stage drop 10 / 36 / 91 / 105 / 163 mV. The secondaries of
  S2-S4 in the VIN well as well gave 0.89-0.94 V but 4.5-4.7 uA at ff_hot: not taken.
- **The aux refill NMOS is a narrow optimum at ff_hot** (body on GND, core parallel):
  4 um 1.8 uA, 8 um 5.4 uA, 20 um 3.1 uA; gating it from S4's transfer gate (off at -VIN)
  gave 2.7-3.0 uA. Kept at 8 um; the aux line at ff_hot swung 0.76-1.23 V with VOUT at
  1.00 V (low level 0.24 V under VOUT), which is where the parallel current goes at ff.
- **Device stress on the aux line (L3, R2-1)**: the NMOS whose gate or drain rises to the
  aux line (MNo, MNc, the aux NMOS, the gate-control NMOS of S2 and S4, the GSS driver)
  are now in isolated p-wells on VIN, so none of their terminals is more than
  AUX - VIN (about 1.1-1.2 V at 0.64 V) above its body.
- **PSP [ids] is not a device's terminal current**: 0 V sources put in series with S4's
  output in a scratch copy read 0.98 uA where [ids] of the transfer PMOS read 6.1 uA (tt,
  core parallel). benches/core.sp therefore prints iout_ua and vin_ua only; the per-chain
  split of review_parallel (which uses [ids]) is in doubt.
- **Aux-line tap selects at cold start (review O3)**: with gate (GSP = AUXR) and n-well on
  the aux line, S2's parallel selects conducted 98 nA mean, 362 nA peak from X3 (S2's
  series upper tap, which runs ahead of the aux line while VOUT is low) into the aux line.
  Fix: AUXR also rectified off X3A/X3B (two 1 um PMOS) and the selects' n-wells on AUXR:
  47.5 nA mean, 202 nA peak (review_coldstart, tt, 0.30 V, 1-20 us). Selects 1 um wide:
  46.7 / 223 nA; at L = 0.5 um: 45.2 / 225 nA. A 0 V source put at the select's tap side
  (scratch copy of the review run) reads the same mean signed (-46 nA, and -83 nA over
  10-20 us): it is a real flow from X3 toward the aux side, not edge charge, and it does
  not scale with the select's width or length, so it is not the select's channel. Open:
  where it flows (the selects' junctions to AUXR while AUXR lags X3, or the GSP latch).
- **Sa and S3's lower-tap select held off only by SER_H = VOUT in parallel (review D6).**
  Fix: their gates (GSAA/GSAB) go to the rail max(S2 out, VOUT) in parallel through a
  pull-up PMOS driven by an inverter on that rail, keyed on SER_H (so Sa still opens
  before Sb and Sc close), and to SER_H = 0 in series and at cold start through an NMOS
  pass whose gate is VIN (off in parallel, where both its sides lie above VIN). Core
  parallel went from 9.71 / 9.83 / 5.82 uA to 10.00 / 9.87 / 6.66 uA at tt / ss_cold /
  ff_hot: at ff 70 C the old gate let Sa leak S2's output back to VIN through Sb. Core
  series at ss_cold 0.862 V (0.867 V before).
- **"Timestep too small ... node vinp" at 0.67 us in high_range tt** after that change,
  with 8 fF of estimated wiring on GSAA/GSAB; reproduced in a 3 us scratch copy of the
  run (6 s). 10 fF, or the pass at L = 0.3 um, ran; 10 fF taken (the gate net reaches Sa
  and the S3 select), and the full high_range tt run then completed.
- **Attempt: AUXR fed from X3 through diode-connected PMOS** instead of the cross-coupled
  pair (which also pulls AUXR toward X3's low level at the edges: in the stress run at
  ff_hot, 0.64 V, AUXR swung 0.95-1.27 V under an aux high of 1.63 V). Cold-start select
  current 23.3 nA mean, 111 nA peak (review_coldstart tt 0.30 V), but core parallel at
  ff_hot fell from 6.66 to 4.19 uA (4.19 uA also at L = 0.5 um): with AUXR at the aux
  high the parallel selects' gate latch and the series selects behave differently at
  ff 70 C, not yet found how. Reverted to the pair; open.
- **Result of this round** (schematic, final netlists): core series at ss_cold, 0.5 MHz:
  0.862 V, still rising 0.31 mV/us at 200 us; per-stage drop 10 / 37 / 92 / 107 / 166 mV
  (the last is S4's PMOS and MNo; the budget of 50 mV a stage is met only by S1 and S2).
  At 0.35 MHz (the ss_cold clock budget's floor; scratch copy of the deck): 0.763 V,
  falling 0.20 mV/us: unmet there. Core parallel (benches/core.sp): 10.00 / 9.88 /
  6.66 uA at tt / ss_cold / ff_hot. Whole IP at tt: low_range 1.002 V (0.905 V before),
  startup 69.8 us (75.7 us), high_range 10.89 uA, 19.19 uW, PCE 56.9 % (12.3 uA,
  19.3 uW, 64.0 % before: the wider, longer secondaries and the 3 pF aux caps add stray),
  review_change: Sa peak 83.0 uA during the change against 83.0 uA in series before it,
  VOUT at least 1.073 V; review_coldstart: Sb 0.37 nA, Sc 0.11 nA, aux-line selects
  44.8 nA mean, 221 nA peak. Device stress (`sim stress`, 0.64 V, code 1111): 1.429 V at
  tt (S4's secondary NMOS, source to body), 1.508 V at ff_hot (S4's secondary, gate X4B
  to body GND: X4 peaks 0.24 V above VOUT = 1.26 V while S4 delivers): the aux-line
  pairs (1.69 / 1.74 V before) are gone, the S4 secondaries now set it; open.
- **Whole IP at ss_cold with the landed clock driver** (final netlists of this round):
  low_range -9 uV (oscillator 0.53 MHz), startup never reaches 0.70 V: the driver does not
  swing the phases (review D2), so the core's ss_cold figure above is not yet seen in the
  whole IP.

## Pump core layout (layout/vp_pump_core.py)

`make layout` draws the core with the kit's PCells (SG13_dev) and writes
build/gds/vp_pump_core.gds and docs/plots/vp_pump_core.png. Four stage cells (one per size
set; branches A and B mirror images about the stage's axis; S2 and S4's gate-control pair in
one isolbox on BX), each with its four 57.7 um cap_cmim above its devices; the stages in a
row over the core's Metal2 tracks; under those, upside down, the range switches (under
S1-S3, MNc pair and the GSS pull-down in one isolbox on VIN, the 11.5 um AUXR capacitor) and
the aux stage (MNo pair and the aux NMOS in one isolbox on VIN, two 44.7 um capacitors,
under S4). One ptap1 beside every NMOS, one 1 um ntap1 in every PMOS n-well (well on the
schematic's body net). Area 125,873 um2 (494 x 255 um).

Runs (scratch configurations under build/scratch/, not committed): `signoff run --only
drc,lvs` on the core: DRC zero errors, LVS match (275 devices), with a copy of the three
netlists stripped of their `cparasitic` lines (see the open item below). The kit's
`run_drc.py --mp=1 --no_density` on the GDS: no violations; with density on, only the
global density rules fail (M1.j-M4.j, AFil.g, GFil.g, TM2.c), which a block does not meet
before chip fill. Row core_parallel_iout on the extracted netlist (`--only lvs,pex,spec`):
9.76 / 9.81 / 6.43 uA at tt / ss_cold / ff_hot (schematic 10.00 / 9.88 / 6.66 uA); Magic's
wiring 2.76 pF in all. One stage alone (S2's sizes, isolated pair) through a scratch
analog configuration of vp_stage: DRC clean, LVS match. Not run on the extracted netlist:
the series-mode and whole-IP benches; mismatch was not simulated; antenna rules not run.

- **Isolated pair shorted to the substrate** (first stage LVS: XB, GND and BX one net).
  Cause: the isolbox PCell's `l` is its x extent and `w` its y extent; with them swapped
  the box lay beside the pair and its ptaps tied the substrate. Fix: l = width.
- **DRC on the first stage**: Via1 over the ends of the 0.16 um source/drain bars (V1.c1),
  Metal3 landing pads of 0.08 um2 (M3.d), the ring contact off the 5 nm grid. Fix: bars
  0.16 um past the end stripes, 0.3 x 0.5 um pads, every coordinate snapped to 5 nm.
- **Three bottom plates open in the first core LVS** (S4's two columns, the AUXR cap).
  Cause: the clock's Metal4 column was placed past the port columns, outside the Metal5
  plate. Fix: capacitor columns first, inside the plate, then the ports.
- **NBL.b and M3.b in the range switches.** A mirrored PMOS twin puts its ntap1 (which draws
  nBuLay) 1.2 um from its partner's: 1 um more gap there. The isolbox ring contact at the
  box centre sat on the GSS NMOS's drop: it now takes the first free x on the ring.
- **Row core_parallel_iout 4.75 / 4.40 / 3.30 uA on the first extracted core.** Cause: the
  core's tracks ran the whole 930 um width at 0.7 um pitch in order of first use, so
  antiphase nodes lay side by side: X2A-X2B 196 fF, AUXA-AUXB 196 fF, P1-P2 171 fF. Fix:
  each track only over the span of its connections, tracks grouped by phase (P1's nodes,
  the steady nets, P2's nodes; the stage's the same way), 1 um pitch in the core: 9.70 /
  9.76 / 6.40 uA. Folding the range switches and the aux stage under the stages then gave
  9.76 / 9.81 / 6.43 uA and 125,873 um2 instead of 174,760 um2.
- **Kit facts for the next layout.** nmos/pmos with W/ng = 0.15 um draw a dog-bone Activ
  and poly ends 0.105 um out, not 0.18 um: the script reads the stripes and poly ends from
  each PCell. ntap1 draws nBuLay (same-net spacing 1.5 um). signoff's lvs check refuses a
  drawn cell whose schematic holds `cparasitic` ("ideal elements, which can't be drawn"),
  while `signoff extract` matches with them left out.
- **The netlists still carried their wire loads** (52 `cparasitic` in the core, its stages
  and the range switches), so `signoff run signoff/vp_pump_core.toml` with the layout key
  set failed lvs on them ("the schematic holds ideal elements"). Fix: the drawn core's
  netlists lose their wire-load and bottom-plate estimates (the extracted netlist has
  them); both configurations take the layout, velvet_pump.toml with parasitics = "c".
  `signoff run signoff/vp_pump_core.toml -j 3`: lock, drc, lvs, pex and spec pass
  (area 125,870 um2).

## Oscillator and clock driver (vp_osc, vp_clkdrv)

- **Five-stage ring starved at the NMOS side only** swung 0.3-0.63 V at 0.64 V (tt): the
  unstarved PMOS beat the starved footers. Fix: mirrored PMOS headers, both sides starved.
- **No oscillation at 0.26 V ss 0 C**: a 1 um / 0.5 um switch NMOS carried 6 nA, and the
  output-buffer NMOS at L = 0.3 um could not switch. Fix: 2 um / 1 um switch, L = 1 um.
- **Driver stuck at 0.07-0.24 V at 0.22-0.30 V** (tt, real pump load): the wide
  single-finger PMOS of the first cut did almost nothing (kit note above), and the
  feedback inverters were too slow, so phase 1's window shrank to nothing. Fix: fingers
  of at most 5 um, feedback PMOS 6 um, every PMOS in a forward-biased well (NWD, pulled to
  GND by a diode-connected NMOS).
- **Parallel-range clock too fast for the input-power row.** With the wide-finger fix the
  clock at 0.50 V tt rose to 4.1 MHz; the whole-IP high_range run (`sim high_range tt`)
  then delivered 19.0 uA at 29.9 uW into the VIN pin (row limit 20 uW). Halving the
  starving current in parallel gave 2.1 MHz, 14.4 uA and 22.4 uW: the pump is partly
  switch-limited, so the power falls slower than the clock. Fix: the starving mirrors are
  split 4 um + 8 um, the 8 um part switched in by not-RANGE, so the parallel range runs at
  a third of the series current: 1.62 MHz, 12.3 uA, 19.3 uW, PCE 64.0% (same bench).
- **Open: the driver at 0.26 V ss 0 C.** The lv PMOS gives about 4 nA/um at 0.26 V ss 0 C
  even with forward body bias, so the 160 um final PMOS is about 75 kohm against the
  10 kohm budget (review C1). Next attempt: boosted gate drive for the final stage (a small
  local doubler, NMOS gate at 2 VIN).

- **The oscillator's n-wells hung on RANGE** (review D9): at a cold start with a strong
  field RANGE is 0 whatever VIN is, so at 0.64 V every ring PMOS well was forward-biased
  by 0.64 V. Oscillator block run (vp_osc alone, source through 1 kohm, 100 pF on VIN,
  15 fF on OSC, series range, 0.64 V ff_hot): no clock edge in 30 us, 4.5 uW drawn. Fix:
  every ring, header, mirror and buffer PMOS n-well on NWO, pulled to GND by a 1:20 copy
  of the reference current (MWP) and lifted by a diode from VIN (MWC, L 0.13 um) as the
  forward bias nears 0.4 V. Forward bias (same block runs): 0.25 V at 0.26 V ss_cold,
  0.23 V at 0.30 V tt, 0.35 V at 0.50 V ss_cold, 0.37 V at 0.64 V ss_cold, 0.23 V at
  0.64 V ff_hot; the series range at 0.64 V ff_hot then runs at 6.8 MHz. Whole IP from
  cold at 0.64 V with RANGE at GND through 10 kohm, 0.2 uA, 40 us (scratch deck with the
  low_range set-up): tt: clock 5.25 MHz, oscillator wells forward-biased by 0.28 V and the
  driver's by 0.38 V, VIN pin 0.507 V, VOUT peak 1.176 V; ff_hot: 6.39 MHz, 0.20 / 0.36 V,
  VIN pin 0.475 V, VOUT peak 1.284 V (the same peaks as before the change: the overshoot
  is the limiter's, review D9). The VIN-pin current, from the pin voltage averaged over
  30-40 us, is about 133 uA (tt) and 165 uA (ff_hot); device stress was not measured.
- **Oscillator frequency over corners** (oscillator block runs as above; review_clkdrv
  runs, the oscillator loaded by the driver, in brackets). The ring was lightened (switch
  NMOS 2 -> 1.5 um, output buffers 3/1 -> 1.5/0.5 um and 6/2 -> 4/1.5 um) and RREF raised
  from 500 to 680 kohm (l 960 -> 1300 um) to hold the parallel clock at tt: series
  0.29 MHz at 0.26 V ss_cold (0.29), 0.51 at 0.30 V ss_cold (0.51), 2.04 at 0.30 V tt
  (1.91), 6.0 at 0.64 V tt, 6.8 at 0.64 V ff_hot; parallel 1.25 MHz at 0.50 V ss_cold
  (1.15), 1.68 at 0.50 V tt (1.60), 1.90 at 0.64 V ff_hot (1.77). Met: 0.30 V tt
  (1.5-3 MHz), 0.64 V ff_hot parallel (<= 5 MHz). Missed: 0.26 V ss_cold (0.29 against
  0.35 MHz) and parallel 0.50 V ss_cold (1.15 against 1.3 MHz). Attempts: ring PMOS 4 ->
  6 um (0.28 MHz at 0.26 V ss_cold: its own gate load ate the gain); headers and their
  mirror 12 -> 18 um (0.284 MHz, and the parallel tt clock fell to 1.49 MHz); switch NMOS
  2 -> 1.2 um (0.313 MHz, RREF 500 kohm, but 2.15 MHz parallel at tt, over the input-power
  row's reach); series-range switches at L 0.2 / 0.3 / 0.5 um instead of 0.13 um (0.34 /
  0.40 / 0.44 MHz at 0.26 V ss_cold: at L 0.13 um they hardly conduct below 0.4 V, so the
  series range runs near the parallel current there), but each of these stalled the ring
  in series at 0.64 V tt: every ring node settled at 0.347 V with the headers in triode, no
  clock at all (a cold start at a strong field). Kept at L 0.13 um. The parallel miss is
  the reference's spread: tt / ss_cold = 1.34-1.39 at 0.50 V, while the 20 uW input-power
  row at tt caps the tt clock near 1.65 MHz (high_range tt 19.0 uW at 1.60 MHz).
- **low_range at ss_cold now has no figure**: the bench counts ten OSC periods in its last
  20 us, and at 0.30 V ss_cold the clock (about 0.5 MHz) gives fewer; the log shows VOUT
  0.05 mV, as before (`sim low_range ss_cold`, landed driver), and 6.0 mV with the driver's well fix below. The row fails either way.
- **P1 never rose at 0.30 V ss_cold, P2 toggled.** Whole IP from cold (scratch deck with
  the startup bench's set-up and node probes, ss_cold 0.30 V, 100 us, landed driver with
  the new oscillator): P1 stayed within 8 mV of GND, P2 swung 0 .. 0.31 V at 0.51 MHz,
  VOUT 7 mV. The review_clkdrv run showed the same (P1 swing 1.5 % of VIN). Cause: P1 may
  rise only after P2 has fallen, through three weak PMOS rises in a row (F2, B1, P1),
  which did not finish within OSC's half period, while P2's path waits on F1, which sat
  high; and the wells' capacitance, pumped by the switching drains, held NWD 0.13-0.17 V
  above GND (review_clkdrv, ss_cold 0.26 / 0.30 V), so the forward bias was well under
  VIN. Fix: the well's diode pull-down MWD 1 -> 16 um: forward bias 0.25 V at ss_cold
  0.30 V, both phases swing (review_clkdrv: P1 0.262 / 0.007 V, P2 0.279 / 0.009 V; whole
  IP from cold: P1 up to 0.286 V, P2 up to 0.294 V). A 4 um MWD gave 0.22 V and a
  74 kohm final PMOS (P1 high 0.23 V). At 0.26 V ss_cold P1 still does not rise (swing
  2 % of VIN, forward bias 0.22 V); doubling the sensor PMOS (6 -> 12 um) and the first
  taper PMOS (16 -> 32 um) changed nothing there (review_clkdrv ss_cold 0.26 V: P1 swing
  2.1 %; 0.30 V: final PMOS 32 against 35 kohm), so it was not kept.
- **NWD forward bias over 0.4 V at high VIN**: with the 1 um MWD it sat 0.425 V below VIN
  in the review_clkdrv run at ff_hot 0.64 V (0.48 V in a DC sweep of NWD with 500 um of
  PMOS junction at ss_cold and tt), and a stronger MWD raises it. Fix: a diode from VIN
  (MWC, 1 um / 0.13 um): 0.41 V at 0.64 V ff_hot with the 16 um MWD (review_clkdrv).
  With MWC but the 1 um MWD the bias at 0.30 V tt fell from 0.24 to 0.21 V and low_range
  at tt from 0.917 to 0.832 V (`sim low_range tt`), hence both changes together: 0.25 V
  at 0.30 V tt, low_range tt 0.911 V. Cost: the 16 um diode conducts at high VIN; the
  oscillator + driver gate power at 0.64 V ff_hot rose from 2.68 to 4.44 uW (no budget
  there; 1.03 uW at 0.50 V tt against 2 uW).
- **Boosted gate drive for the final stages (review C1, D2): four attempts, none starts by
  itself; the driver stays the forward-biased inverter taper.** Scratch block runs (vp_osc +
  the trial driver, 45 pF on each phase, source through 1 kohm, 4 x 25 pF on VIN). The plan:
  a rail VPOS of about 2 VIN pumped by the phases through 6 pF flying caps, the
  non-overlap gates and taper on VPOS, each final NMOS gate on the taper output Xk
  (0 .. 2 VIN) and each final PMOS gate GPk on Xk through 2 pF, clamped at VIN by a PMOS
  gated by the other phase's GP, so GPk swings VIN .. about -0.7 VIN (DC runs: 49 kohm x um
  for an lv PMOS at L 0.3 um with its gate at -VIN and 8 kohm x um for an NMOS at L 0.5 um
  with its gate at 2 VIN, 20 mV drop, 0.26 V ss 0 C, against about 75 kohm for the 160 um
  PMOS of this driver). Attempt 1, a cross-coupled level shifter from OSC into VPOS with
  VPOS precharged by two PMOS gated by the flying-cap tops: VPOS reached only 0.03 V
  (tt 0.30 V), the precharge cut off as the tops charged. Attempt 2, the reservoir on VIN
  (VPOS follows VIN up at power-on), a current-limited shifter: VPOS = VIN, but both shifter
  outputs stayed low (a PMOS at Vsg = VIN lifts its node too slowly at 2 MHz), so both
  phases were held low. Attempt 3, the boosted domain's PMOS wells pulled to GND while
  both phases rest low, NMOS-only drivers for the flying caps and a PMOS restore of their
  tops: the gates toggled for 2-6 us, then VPOS sagged from 0.26 to 0.17 V in 12 us (tt
  0.30 V): the doubler delivered 5 nA against about 50 nA drawn by the shifter and taper,
  because phases that do not yet swing pump nothing. Attempt 4, a diagnostic with VPOS
  held at 2 VIN from a source through 1 kohm (an ideal source, not a design): at tt 0.30 V
  P1 swung 0 .. 0.29 V and GP1 -0.32 .. 0.27 V, so the boosted stage works once VPOS
  exists; at ss_cold 0.26 V it still stuck, the VIN-level OSC inverter (PMOS well on VIN)
  swinging only 0 .. 0.13 V. Cause: a boosted domain must start from VPOS = VIN, where
  every VIN-level PMOS is 1-13 nA/um and its own gate charge exceeds what a doubler gets
  from phases that do not yet swing. Next: VPOS clamped near VIN + 0.3 V (so an inverter
  can enter the domain without a ratioed shifter, and the wells on VIN see at most 0.3 V of
  forward bias), and a separate start-up doubler whose switches are NMOS at Vgs = VIN
  (about 44 nA/um at 0.26 V ss 0 C, 10-40x an lv PMOS).
- **Clock block figures, this driver and oscillator** (benches/review_clkdrv.sp, schematic,
  `signoff sim review/review.toml review_clkdrv --corner C --at vdd=V`; VOUT held at
  0.80 V in series and 1.00 V in parallel). ss_cold 0.26 V (series): clock 0.29 MHz; P1 does not rise
  (swing 2 % of VIN), P2 0.245 / 0.018 V; no edges; final NMOS 4.2 kohm; gate power
  0.05 uW. ss_cold 0.30 V: 0.50 MHz; P1 0.262 / 0.007 V, P2 0.279 / 0.009 V; final PMOS
  35 kohm, NMOS 11 kohm (budget 10 kohm); edges 125 / 108 ns, 6.3 / 5.4 % of the period
  (budget 5 %); gate power 0.13 uW. tt 0.30 V: 1.91 MHz; P1 0.274 / 0.007 V, P2 0.275 /
  0.007 V; 3.2 / 1.8 kohm; edges 18.7 / 14.0 ns (3.6 / 2.7 %); oscillator 0.42 uA, driver
  5.65 uA of which 4.79 uA into the phases; gate power 0.38 uW (budget 1 uW). tt 0.50 V
  (parallel): 1.60 MHz; P1 0.454 / 0.008 V; 0.19 / 0.27 kohm; fall 1.2 ns, rise to 90 % of
  the VIN pin 293 ns (the phase climbs its last tenth while the pump draws its charge);
  gate power 1.03 uW (budget 2 uW). ss_cold 0.50 V: 1.15 MHz (budget 1.3 MHz); P1 0.467 /
  0.007 V; 0.28 / 0.39 kohm (budget 2 kohm); edges 3.0 / 1.9 ns; gate power 0.69 uW.
  ff_hot 0.64 V: 1.77 MHz; P1 0.558 / 0.009 V; 0.08 / 0.15 kohm; rise 53 ns (9.4 %), fall
  0.9 ns; gate power 4.44 uW; NWD forward bias 0.41 V. Whole IP (schematic, `sim`):
  low_range tt 0.911 V at 1.91 MHz (was 0.905 V at 2.02 MHz); high_range tt 12.17 uA,
  19.05 uW, PCE 64.0 % at 1.60 MHz (was 12.3 uA, 19.3 uW, 64.0 % at 1.62 MHz); startup
  ss_cold never reaches 0.70 V (0.30 and 0.22 V); from cold at ss_cold 0.30 V both phases
  swing (above) but VOUT reaches only 14 mV in 100 us: the pump core's chain end
  (review D1) is the next limit there, besides the 35 kohm final PMOS.

## Monitor and limiter (vp_monitor, vp_limiter)

- **The kit's dpantenna stopped a whole-IP transient** ("timestep too small ... trouble
  with dparea-instance" at 1.9 us, `sim high_range tt`). Fix: the temperature-balancing
  junction is the p+/n-well diode of a shorted PMOS (PSP junction model). At W = 5 um the
  junction was too large (regulated VOUT 1.063 / 1.048 / 1.018 V at tt 0 / 27 / 70 C, the
  junction's fall with temperature then too strong); at W = 1 um: 1.112 / 1.112 / 1.099 V,
  and 1.143 V at ff 70 C (monitor + limiter against the 1.6 V / 20 kohm stand-in, code
  1000).

- **Attempt 1, a MOS divider of 38 diode PMOS units with a fine trim string and a
  leakage-referenced trip PMOS**: the trip Vsg was about 0.1 V, so every tap error was
  multiplied about 10x; the nA string lagged VOUT at start-up (false trip at 0.75 V at
  ss 0 C), the later inverters had no current limit, and the tt 27 -> 70 C shift at code
  1000 was about 150 mV (block ramp runs). Replaced.
- **Attempt 2, a stack (2 diode PMOS + 1 junction diode) into a gate-grounded reference,
  node X driving an NMOS inverter**: the stack's DC trip was flat over temperature
  (1.126 / 1.121 / 1.114 V at tt 0 / 27 / 70 C), but the NMOS inverter's switching level
  on X added its own -1.2 mV/K: the regulated VOUT moved 1.109 -> 1.032 V from 27 to 70 C
  (tt, monitor + limiter against a 1.6 V / 20 kohm pump stand-in, 100 pF). Also, the
  inverter's pull-up biased from the stack's first node collapsed below the trip, so DET
  latched high at 0.69 V. Fix (attempt 3): a current comparison, the stack current mirrored
  into Z against the trimmed reference, so no inverter threshold enters the trip.
- **Without a fast path the loop limit-cycles**: 0.2-0.5 V peak to peak at tt 0 / 27 /
  70 C (same stand-in), the nA stack and reference being far too slow for a pump that
  slews VOUT at 0.2-0.6 V/us. Fix: 6 fF from VOUT to Z; ripple then 3 mV pp at tt 0 C and
  below 1 mV at 27 and 70 C, and regulation at 1.078 / 1.078 / 1.080 V at tt 0 / 27 / 70 C
  and 1.112 V at ff 70 C (code 1000).
- **Open: ss 0 C.** The reference is a few pA at ss 0 C, so the 6 fF feed-forward lifts Z
  on any ramp faster than about 1 mV/us and the shunt throttles VOUT (0.84 V at 120 us in
  the stand-in run). A 13.5 fF capacitor from VOUT to the mirror gate N1 removed the
  stack's share of the lag (tt 0 C ripple from 80 mV to 3 mV) but not the feed-forward's.

- **The trip is not monotonic in the code (open).** The trim units are sized binary in W/L
  (bit 0 0.15 um x 1.5 um, bit 1 0.2 um x 1 um, bit 2 0.4 um x 1 um, bit 3 0.8 um x 1 um),
  but a narrow device's leakage does not scale with W/L: the bit-0 unit moves the trip
  0.95x as far as the bit-1 unit at tt, 1.2x at ff and 0.3x at ss (27 C). Static trips of
  every code (`signoff sim review/review.toml review_mon_codes --corner C`, DC sweep of
  VOUT, schematic, 27 C): tt 1.004-1.182 V with steps -7.6 to +39.7 mV (0011->0100,
  0111->1000, 1011->1100 negative); ff_hot 1.057-1.260 V, steps -67.6 to +87.3 mV (every
  step into an even code negative); ss_cold 0.900-1.081 V, rising at every code. The
  trimmed row holds at tt and ff_hot because the search keeps the nearest code it read;
  on these static trips its codes hold the nearest of all 16 at both corners. Fix not
  made: units sized by their leakage at every corner (or one unit width, bits made of
  parallel units) would need the trim rerun at every corner (pending trim_code_order).

### Second monitor: a band-gap trip from ratios (review D3, D4, L1, L2, D6)

The leakage reference (attempts 1-3 above) is replaced. Trip condition:
VOUT_trip = Vbe(Q3) + T(code), T = (R_tap / R1) x 4 x Vt ln 4. Q1/Q2 (kit pnpMPA, 1 and 4
units, collectors on the substrate) and an amplifier hold Vt ln 4 across R1 and set the bias
Ib = Vt ln 4 / R1 (2.8 nA at tt 27 C); Q3, emitter on VOUT, base on W, gives W = VOUT - Vbe; a
PMOS comparator sets W against a tap of an rhigh string fed by 4 Ib. Block runs below are
plain decks at the stated corner (schematic), VOUT forced unless said.

- **rhigh, not rppd.** T needs about 0.5 V at nA, so the string is about 50 Mohm: 0.02 mm2 of
  rhigh at its 0.5 um minimum width, five times that in rppd. The trip depends on the film
  only through the ratio R_tap / R1 (both rhigh), and on the absolute current (rhigh's
  +-25 % corner spread) only through Vbe (Vt ln): measured tt 2.8 nA, ss 0 C 1.9 nA, ff 70 C
  4.0 nA a branch. An identical-PMOS divider of (VOUT - Vbe) was tried first: exact ratio,
  but its units carry 1 pA (ss 0 C) to 5 nA (ff 70 C) at 0.1 V, and its taps had not settled
  200 us after a ramp at tt 27 C (W / U1 went 3.5 -> 4.3 -> 7.2, 40 / 79 / 200 us).
- **An NMOS beta multiplier as the core** gave Vr = 70 / 61 / 92 mV at tt 27 / ss 0 / ff 70 C
  (K = 8): its diode sits below 4 Vt at ff 70 C (57 mV), so Vr is not PTAT; so is the
  PMOS-type multiplier (68 / 60 / 90 mV). A core with PNPs and NMOS followers (Vittoz type)
  had the same diode problem with wide devices, and its M2 drain follows VOUT: R1's voltage
  rose 13 % from VOUT 1.0 to 1.2 V (tt 27 C). Fix: equal PMOS sources into Q1 and R1 + Q2
  (equal drain voltages) and an NMOS-pair amplifier holding A2 = E1: A2 - E1 under 1 mV at
  tt / ss 0 C / ff 70 C, E1 - E2 = 36.4 / 32.6 / 41.6 mV (Vt ln 4 = 35.8 / 32.6 / 40.8).
- **The core oscillated** (about 50 kHz, then fell to zero current, tt 27 C): R1's film
  capacitance (about 0.4 pF) removes the negative-feedback side at high frequency. Fix:
  0.43 pF on E1. With 1/2 um PMOS units (less gate on PB) the core rang for 600 us; the 4/4 um
  units (about 1.3 pF on PB) settle without ringing.
- **Start-up.** A 30 fF kick from VOUT pulls PB down; an L 1 um kick device leaked 0.6 nA at
  ff 70 C and set a 19 mV offset in the core: now two L 0.13 um devices in series. The kill
  device on E1 must not clear SU before Q1 conducts (a W 0.3 / L 0.5 um one did at E1 =
  0.23 V and the core stayed off). Before the core runs, W (coupled to VOUT) stood above the
  unfed string and DET followed VOUT from 0.23 to 0.51 V (ss 0 C, 0 -> 1.05 V in 200 us):
  SU now also clamps the comparator output, and the first output inverter has the kit's
  highest-threshold NMOS; DET then stays below 0.18 V there (review_mon_start, scratch copy).
- **Leaks and copies at ff 70 C.** NMOS sinks copied from a 1/2 um diode at 60 mV ran at 2-3 Ib;
  a 0.15 um wide base sink sank 7 nA against 2 nA (narrow-width effect), and an L 0.13 um
  output PMOS leaked 2 nA: monitor_iq was 75 nA at ff_hot. Fixes: a narrow, long ND diode
  (0.3/4 um), the base sink as two 0.3/4 um units in series, the output PMOS at L 0.5 um.
- **The string's film capacitance sets the settling from cold.** About 2 pF over 50 Mohm:
  TS reaches 0.354 / 0.437 / 0.498 / 0.508 / 0.510 V at 30 / 100 / 200 / 300 / 450 us (VOUT
  held at 1.10 V from 20 us, tt 27 C). A replica string at one eighth the resistance
  precharging the main one was tried: its 32 Ib source put about 4 pF on PB and the start-up
  overcharged the string to 1.0 V; removed. A code step only moves the tap switches: TS
  moves within the mux and comparator time (microseconds), not the string's.
- **Loop (review D6).** A nA comparator cannot hold a 2 MHz crossover; with the comparator
  alone the stand-in loop (1.8 V / 10 kohm pump stand-in, 100 pF, 0.2 uA) limit-cycled
  0.6 V pp (tt 27 and ff 70 C). Fix: a 3.4 fF slope path from VOUT to the comparator output,
  the comparator's output stage fast both ways (an Ib-loaded common-source stage made the
  release slow: 0.4 V pp, ff 27 C) and longer comparator devices (the first-stage gain at
  ff 70 C had needed 21-26 mV of overdrive). Stand-in runs, code 1000: ripple under 0.4 mV pp
  at every corner; regulated 1.098 / 1.094 / 1.093 V tt 0 / 27 / 70 C, 1.088 / 1.082 /
  1.074 V ss, 1.111 / 1.114 / 1.139 V ff.
- Trip (review_mon_trip, code 1000, 2 mV/us ramp after 400 us at 1.00 V; the ramp reads
  about 20 mV above the regulated level): tt 1.128 / 1.121 / 1.115 V at 0 / 27 / 70 C,
  ss_cold corner 1.126 / 1.117 / 1.104 V, ff_hot corner 1.135 / 1.133 / 1.152 V. Codes
  (scratch ramp deck, tt 27 C): 0000 1.009, 0111 1.099, 1000 1.110, 1111 1.202 V, 12.9 mV a
  code on average (the 0111 -> 1000 step read 10.6 mV); 1111 at ff 0 C 1.211 V; 0000 at
  ss 27 C 1.000 V.
- **Mismatch.** threshold (10 fixed-seed samples, code 1000): with a 2/2 um core amplifier pair
  the trip spread 1.073-1.180 V, sigma 31.8 mV (tt): the pair's offset is multiplied by
  T / (Vt ln 4), about 14. With 4/4 um: tt 1.108-1.166 V (sigma 19.6 mV), ss_cold
  1.113-1.171 V (20.1 mV), ff_hot 1.136-1.189 V (17.1 mV) (`sim threshold C -j 1`).
- monitor_iq (`sim monitor_iq C`, 70 C, worst of codes 1000 and 1111): 24.3 nA ss_cold,
  31.8 nA tt, 47.7 nA ff_hot; shunt 0.003 / 0.04 / 0.21 nA.
- **Code step (for the trim script).** Stand-in loop at ss 27 C (scratch deck, TRIM3 driven
  through 10 kohm with a 20 ns edge at 450 us, after 450 us at code 0000): VOUT goes from
  0.985 V to within 20 mV of its new value (1.085 V) in about 1 us, then drifts back with
  the string's RC: within 2 mV of its final value 85 us after the step. The step changes
  VOUT by 0.1 V, which shifts the string current a little (drain voltage of its PMOS
  source) and the string answers with its film RC.
- Shunt off below the trip: VOUT forced 50 mV under the stand-in's regulated level (block
  runs, 400 us settle): shunt 5.6 pA, DET 22 nV at tt 27 C (1.044 V); 0.22 nA, DET 0.6 uV at
  ff 70 C (1.089 V).
- limiter_step (`sim limiter_step tt`, VIN 0.64 V, an intermediate netlist: before the
  output-stage, start-up clamp and amplifier-pair changes): ring 46.4 mV pp over 140-160 us,
  mean VOUT 1.061 V (the trip still rising from the soft start).
- **review_cold064 (review D9).** ff_hot, VIN 0.64 V, RANGE to GND, 150 us (netlist before the
  amplifier-pair enlargement): VOUT peak 1.138 V at the end of the run (no overshoot: the
  trip still rising with the soft start), mean 1.130 V over 130-150 us; VIN-pin current
  peak 204 uA (2.7 us), mean 162 uA over 130-150 us. The deck's peak-time measure failed at
  the run's end and was removed. At tt (an earlier netlist, 200 us deck) the run passed
  signoff's 40-minute limit; not rerun. Whole-IP runs with this monitor are slow (the ff_hot
  run took about 44 minutes); why is not found yet.
- **Open:** the settling from cold (about 300 us at tt 27 C) is longer than the whole-IP
  benches' windows (function_window 130-150 us, the trim check 90-120 us); the string's RC
  goes as R squared, and 8 Ib into half the resistance would cost about 15 nA more at ff 70 C.

- **The ratio monitor stopped whole-IP runs at their first microsecond.** With the drawn
  core (extracted netlist) in the IP, sim high_range tt stopped at 0.67 us on "timestep
  too small ... trouble with q.xvp.xmon.xq1", the monitor's PNP Q1 at nA and less while the
  bench's holding source lifts VOUT from 0 to 1.00 V within tens of ns (the same bench
  with the schematic core had run: 10.7 uA). high_range ss_cold ran but delivered
  -77.1 uA: VOUT is held at 1.00 V from the start, and the trip, still settling from Vbe
  toward 1.12 V (about 300 us from cold, see above), lies below it for the whole 60 us
  run, so the shunt sinks from the holding source, as with the leakage monitor. Both
  are failures of this monitor in the whole IP: a self-biased loop needs a start-up that
  settles within the benches' (and a tag's) start-up time, and a PNP core that the
  simulator can start. The first circuit's leakage-referenced monitor was put back for
  this landing (review D3 and D4 stay open); the ratio monitor, its benches and its
  figures above are in the project's history (the merge c5851f6). The block figures above
  (trip, drift, monitor_iq, mismatch) are of the ratio monitor, not of the monitor in use.

## Level shifter (vp_levelshift)

- **Range drives floated at cold start.** With VOUT near 0 the VOUT-domain drivers are
  unpowered, and the pump's clock ripple, coupled through the range switches' gates, lifted
  SER_H and PAR_H to about 0.1 V (whole-IP low_range deck with node probes, tt 0.30 V,
  0.5 uA): 0.1 V less gate drive on the series PMOS Sa. VOUT was 0.148 / 0.417 / 0.627 /
  0.852 V at 50 / 100 / 150 / 300 us. Fix: a VIN-supplied inverter on VOUT holds both
  drives at GND until VOUT passes about VIN/2 (it draws nothing once VOUT is above VIN):
  0.290 / 0.643 / 0.833 V at 50 / 100 / 150 us and 0.914 V at 200 us (same deck).

- **A diode PMOS stack into a gate-grounded NMOS as VOUT-good detector** spread its trip
  from 0.47 V (ff 70 C) to 1.0 V (ss 0 C). Then **an 11-unit PMOS divider with a leakage
  pull-up** lagged the ramp to 1.10 V at tt and never tripped at ss 0 C: the nA pull-up
  discharges about 20 fF. Fix: the monitor's current-comparison detector (stack mirror
  against a gate-grounded reference), DC trip near 0.71-0.75 V.
- **Restoring inverters with L = 0.5 um NMOS** leaked past their on PMOS at ff 70 C with
  VOUT at 0.1-0.2 V, so SER_H followed VOUT. Fix: NMOS L = 0.13 um, PMOS 0.3/0.5 um.

- **VOUT-good detector from ratios (review D3).** The gate-grounded reference is replaced:
  a weak-inversion beta multiplier (NMOS 1 : 4, rhigh 20 Mohm) gives Vr about 50 mV and
  Ig about 2 nA; a kit PNP sheds one Vbe from VOUT (WG); a 16 : 1 PMOS pair trips when WG
  passes Vr by n Vt ln 16. review_ls_good (schematic, level shifter alone, VOUT ramped
  0.4 -> 1.0 V at 2 mV/us): trip 0.756 V ss_cold, 0.725 V tt, 0.710 V ff_hot; idle from
  VOUT at 1.00 V 7.2 / 15.0 / 54.1 nA. The first cut of this detector drew 33 nA (tt 27 C)
  in its output inverter, whose input high level is only about 0.3 V: now an Ig-loaded
  stage. The ss 0 C ramp stopped on "timestep too small" at the PNP as VOUT passed the
  trip: 24 fF from VOUT to WG cured it. The old level shifter drew 129 nA (tt 27 C) and
  521 nA (ff 70 C) from VOUT in the same deck.
- **Open: idle at ff 70 C** is 54 nA against the 20 nA budget: the NAND's PMOS pair reads
  10 nA each, the detector's PNP 12 nA (beta about 1.9 at ff 70 C), its core 9.5 nA.
  Narrowing the NAND's NMOS stack did not change it; not found yet.
- **The ratio detector stopped the whole IP at its first time point** (sim high_range tt
  with all blocks of this round: the operating point failed, and ngspice's transient
  operating point stopped on "timestep too small ... trouble with q.xvp.xls.xqg", the
  detector's PNP at zero current). The first circuit's level shifter was put back, so
  the VOUT-good detector is still the leakage-referenced current comparison (review D3
  open for it); the ratio detector is in the project's history (the merge c5851f6) for
  its next attempt, which needs a start-up state that the operating point finds. With
  the old level shifter the same bench ran (10.7 uA, 18.95 uW, PCE 56.8 %).

### Level shifter, this round: stacked-device stress and the VOUT-good detector (review D3, D6, L3)

Block runs here are scratch decks (not committed) of the level shifter alone: VIN from its
source through 1 kohm, VOUT from a PWL through 1 kohm onto 100 pF, SER_H and PAR_H each
loaded with 1 pF, RANGE through 10 kohm, every node written and resampled every 10 ns.
"Modes deck": tt, VIN 0.30 V, VOUT ramped 0 -> 1.10 V over 100 us, VIN to 0.50 V at 150 us,
RANGE 0 -> 0.50 V at 155 us and back at 200 us. "Cold deck": VIN 0.64 V, RANGE strapped to
the VIN pin, VOUT ramped 0 -> 1.25 V in 20 us, at tt, ss_cold and ff_hot; `tools/stress.py`
read their tables.

- **Inner nodes of the switched chains swung far past the rails (device_stress,
  device_stress_modes).** Run S3 had 2.15 V (tt) and 3.21 V (ss_cold) across xdsp1 in the
  0.64 V parallel start-up, and 6.04 V across xdsp2 in function_modes. The modes deck
  reproduced it with the level shifter alone: ds1 / ds2 / ds3 at -7.96 / -3.62 / -1.74 V at
  155.08 us (SERB falling), dp7 at +2.74 V at 200.48 us (PARB rising), and the latch chains
  too (la2 -3.49 V, lb1 -4.22 V). In sim stress tt (before the change, extracted core) ds1
  went to -1.60 V at 7.31 us as SERB fell from 0.56 V. Cause: every device of the 4- and
  8-long chains (latch pull-ups, delay-cell starvers) took the switching gate, so with the
  chain off an inner node was held by nothing but the devices' channel charge; its own
  capacitance is a few tenths of a fF, and the PSP model moved it by volts as the gate
  swung (more than the gate's swing, so it is the model's quasi-static charge on a node
  with no capacitance of its own, not a coupling). Fix: each chain is held on (PMOS
  gates at GND, NMOS gates at VOUT), so its inner nodes sit at their rail, and one short
  switch (W 0.15 um, L 0.5 um) at the chain's output end takes the gate. Modes deck after
  the fix: every level-shifter node within -0.03 .. 1.108 V (VOUT 1.10 V; dp0 peaks at
  0.70 V as CDP shares its charge); dead times 0.86 us (SER_H up to PAR_H up) and 1.12 us
  (PAR_H down to SER_H down) against 1.03 and 1.37 us before. Cold deck: 1.25 V (= VOUT)
  at all three corners against 1.488 / 1.425 / 1.249 V before.
- **Attempt: held-on chains with the L 10 um device as the switch.** ds3 reached 1.418 V
  and dp1 0.535 V in the modes deck (VOUT 1.10 V): the long switch's channel charge
  (about 10 fF of gate) went into its source node as it turned off. Fixed by the short
  switch above.
- Whole IP after the fix, with the first circuit's VOUT-good detector still in place
  (extracted core): sim stress tt 1.498 V, the worst pair now in the core (x67 drain to
  body: S3's gate-control node xs3_gb at 1.498 V), the level shifter's worst 1.269 V (=
  VOUT's peak); sim stress ss_cold 1.653 V in the core (x161 source to body: S1's
  gate-control node xs1_ga at 1.653 V at 26.65 us), the level shifter's worst 0.767 V
  (VOUT peaked at 0.767 V: the leakage monitor at ss).

- **The leakage VOUT-good detector was already high at 0.40 V.** review_ls_good's deck on
  the first circuit's level shifter (a scratch copy, same stimulus): GD crossed VOUT/2 on
  the first ramp to 0.40 V at tt and ss_cold and at VOUT = 0.058 V at ff_hot, so GOOD gated
  nothing; idle 129 / 19.5 / 520 nA at tt / ss_cold / ff_hot.
- **VOUT-good detector on a kit resistor, MOS only (review D3).** A weak-inversion beta
  multiplier (NMOS 2 : 4 fingers of 0.5 um / 4 um, rhigh 20 Mohm, K = 2) sets Ib = n Vt ln 2
  / R; the trip is the voltage of two diode PMOS (W 0.15 um, L 10 um, the second with its
  body on VOUT) at Ib/2, their current limited to Ib at the foot, compared by a copy of the
  top diode against an Ib/2 sink. DC sweeps of candidate stacks at Ib (scratch, 1.1 V
  reference supply): two L 10 um PMOS 0.760 / 0.745 / 0.720 V at tt 0 / 27 / 70 C, 0.880 V ss
  0 C, 0.590 V ff 70 C; L 2 um and L 0.5 um PMOS, NMOS and mixed stacks spread more. The
  spread is the PMOS threshold's process corner; the PNP is gone, and with it the operating
  point that stopped the whole IP. review_ls_good (schematic, 2 mV/us ramp, trip / idle of
  the whole level shifter from VOUT at 1.00 V / reference voltage over the hold):

  | run | trip | idle | vr |
  |---|---|---|---|
  | tt 27 C | 0.721 V | 10.5 nA | 21.8 mV |
  | tt 0 C (`--at temp=0`) | 0.745 V | 8.5 nA | 18.1 mV |
  | tt 70 C (`--at temp=70`) | 0.705 V | 16.6 nA | 32.3 mV |
  | ss_cold | 0.885 V | 4.3 nA | 16.3 mV (0.40 V hold: headroom) |
  | ff_hot | 0.595 V | 45.8 nA | 42.2 mV |
  | ss 70 C (review/crossings.toml ss_hot) | 0.816 V | 7.5 nA | 25.7 mV |
  | ff 0 C (crossings ff_cold_low) | 0.581 V | 20.6 nA | 20.7 mV |

  The same bench reran at tt, ss_cold and ff_hot on the committed netlist with equal
  figures. gd_hold_v (the highest GD while VOUT first rises to 0.40 V and holds) is below
  0.1 mV at tt and ff_hot and 0.146 V at ss_cold, at 5 us while VOUT reaches 0.40 V, where
  the inverters at ss 0 C do not yet switch; GD is 0 V from 10 us.
  The detector's own draw is about 3.5 Ib by design (3.8 nA at tt); at ff_hot a metered
  run reads 18.3 nA for it, and the rest of the 45.8 nA is gate tunnelling and leakage
  (the open item below). Cold deck
  (62.5 mV/us): SER_H rises at VOUT 0.92 / 1.20 / 0.69 V at tt / ss_cold / ff_hot: on a
  fast ramp the 13.5 fF that keeps the copy off makes the trip late, the safe side.
- **Attempts for the detector.** (1) A sink of one 0.25 um finger against a 1 um diode
  (L 4 um) did not track at ff: at ff 0 C ZG stayed at 0.4 V with VOUT at 1.0 V and the
  deck drew 2.56 uA through the next inverter; fix: every NMOS mirror device of 0.5 um
  fingers, ratios by finger count. (2) One composite diode of 8 / 16 / 32 series L 10 um
  PMOS, to work nearer strong inversion: 0.57-0.85 V at 32, no narrower; not kept.
  (3) K = 4 with the multiplier at 2 fingers and the limit and sink at 2 and 1: 0.58-0.86 V
  but 22 nA at ff 70 C (the detector and one inverter): K = 2 halves Ib. (4) Start-up: with a 24 fF cap
  from the PMOS gate line to GND alone the reference read 13.2 mV after 95 us at 0.40 V
  (ss_cold); a start-up PMOS (XSU) whose gate SU the VOUT ramp lifted to 0.23 V through
  gate coupling read 1.1 mV; with 13.5 fF from SU to GND the loop runs within 10 us of
  VOUT reaching 0.40 V (ss_cold), and the 24 fF cap was dropped.
- Whole IP with both changes (extracted core, other blocks schematic): sim stress tt
  1.469 V, in the core (x245 drain to body: S1's gate-control node xs1_gb), the level
  shifter's worst 1.243 V (= VOUT's peak); GD rises at 13.07 us with VOUT at 0.952 V and
  PAR_H at 14.20 us (the first circuit's detector had let SERB rise by 7.3 us). sim stress
  ss_cold 1.295 V (x1, S4's secondary NMOS, gate to body), but VOUT peaks at only 0.686 V:
  the leakage monitor shunts at ss (review D3), GOOD (0.885 V at ss_cold) never rises and
  the run stays in series, so this figure is not the parallel start-up's at ss_cold.
  sim limiter_step ss_cold 20.1 mV pp (VOUT mean 0.679 V, the same monitor; run S3 35.1 mV
  pp). sim high_range tt runs through with the MOS-only detector: 10.71 uA, PCE 56.9 %,
  18.84 uW. sim low_range tt 0.960 V (rising 1.34 mV/us).
  sim stress ff_hot 1.530 V (x1, S4's secondary NMOS, drain to body; run S3 1.511 V, gate
  to body), VOUT peaking at 1.304 V (code 1111 at ff 70 C); the level shifter's worst
  1.304 V (= VOUT's peak); PAR_H up at 8.72 us with VOUT at 0.778 V.
  sim stress_series ff_hot 1.562 V (x121, S3's gate-control NMOS, source xs3_ga to body;
  run S3 1.549 V), VOUT peaking at 1.377 V in series at 0.64 V (the limiter at ff 70 C,
  code 1111); the level shifter's worst 1.380 V (xsdp, VOUT across it while SER_H is held at
  0 V); the run took 22.4 minutes on a loaded machine, over the 20-minute aim.
  sim stress_series tt 1.399 V (x1, gate to body; the level shifter's worst 1.225 V; SER_H
  and PAR_H below 34 mV after 2 us; 19.2 minutes, against 19.8 minutes and 1.400 V with
  only the chains changed). sim function_modes tt (28.4 minutes on a loaded machine):
  vout_min 0.925 V (met), VOUT first 0.80 V at 115.7 us, GD up at 104.1 us with VOUT at
  0.741 V, SER_H up at 155.08 us and PAR_H at 155.67 us (break-before-make, 0.59 us at
  VOUT 1.32 V), 1.112 V at the end; device_stress_modes 1.594 V, now in the core (x67, S3's
  gate-control node xs3_gb, drain to body, at 155.08 us with VOUT at 1.316 V: the range
  change during the overshoot after the 0.50 V step, VOUT peaking at 1.329 V); the level
  shifter's worst 1.345 V (xsdp, drain to gate, = VOUT's peak plus the range switches'
  kick on SER_H). GD also crossed VOUT/2 at 24.7-30.4 us with VOUT at 0.10-0.16 V, where
  no VOUT-domain gate switches: SER_H and PAR_H stayed below 36 mV until 155 us.
- **Open: the level shifter's idle at ff 70 C** is 45.8 nA against the 20 nA budget
  (review_ls_good ff_hot). A scratch block run at ff_hot with a meter in the source of every
  PMOS on VOUT (VOUT held at 1.00 V through a 0 V meter, series): the detector 18.3 nA
  (XBP1 and XBP2 3.3 nA each, the stack XS1 6.4 nA, its copy XGM 4.2 nA, the start-up copy
  XSUM 1.1 nA: XSUL, an L 10 um NMOS, leaks 1.1 nA there; an L 0.13 um one leaked 0.26 nA),
  the latch's held-on chain 2.6 nA (the off A pull-down pair), the rest below 0.7 nA a
  device. The multiplier's NMOS diode sits at 30 mV (about Vt at 70 C; the L 4 um NMOS
  threshold is low there) while the limit and sink copies work at 0.3 V and more, so they
  carry about twice their share (6.4 nA against Ib 3.3 nA); both copies move together, so
  the trip moves up at ff (the right way), but the draw doubles. Not mended yet: a diode
  device with a higher threshold at nA, or the copies taken from the PMOS side (whose Vsg
  is 0.18 V there).
  The other 20.3 nA of the 45.8 nA enters through terminals on VOUT that carry no meter
  (n-wells, NMOS gates on VOUT): the kit's model has gate tunnelling, 2.68 nA for one
  W 0.15 um / L 10 um NMOS with its gate at 1.0 V at ff 70 C (0.53 nA tt 27 C, 0.11 nA ss
  0 C; a PMOS of that size with its gate 1.0 V below its channel 0.13 nA at ff 70 C; scratch
  operating points). The PAR delay's chain of eight such NMOS, now held on with its gates
  at VOUT, therefore draws about 21 nA at ff 70 C and 4 nA at tt: in series that is what the
  first circuit drew too (PARB high held that chain on), in parallel it is new. Parallel
  state, VOUT at 1.00 V, RANGE at the VIN pin (scratch block run): 11.2 nA tt and 62.1 nA
  ff_hot, against 126 nA and 516 nA for the first circuit. Not mended yet: a shorter chain
  with a larger CDP, or less gate area.
- **Latch at the bottom of the window after the change** (scratch block run, ss_cold,
  VIN 0.26 V with RANGE at 0, then VIN 0.40 V and RANGE = VIN at 250 us, VOUT 1.10 V): A
  1.100 V and B 0 V with SER_H and PAR_H below 2 mV before the step; after it B 1.100 V,
  SER_H and PAR_H 1.100 V.

## Whole circuit: open rows and attempts (run S2 unless said otherwise)

Run S2 is the whole `signoff run` of 2026-12-22 named in the README; every figure here is
from the schematics.

- **function_modes misses by a ripple trough, not by a droop: attempt 1 of 3.** VOUT first
  reaches 0.80 V at 137.4 us, still in series at 0.30 V, and the lowest VOUT after that is
  the next trough, 0.7997 V at 137.5 us (run before S2, default charge tolerance) and
  0.79991 V (run S2). After 140 us VOUT stays at or above 0.807 V, and through both
  range changes at or above 1.093 V (modes.dat of the first run). Cause: in series at
  0.30 V the output stage delivers each half period's charge in about 0.13 us of the
  0.25 us half period, and the 0.5 uA load then discharges the 100 pF by about 0.45 mV
  before the next delivery, while VOUT rises only about 0.75 mV a half period at 0.80 V
  (near its settled 0.90 V). So whether the first trough after the crossing lies under
  0.80 V depends on where the crossing falls in the cycle. Tried (attempt 1): a faster
  series clock, the oscillator's switched starving part 8 -> 20 um and 8 -> 44 um
  (low_range tt, scratch copies): the ring is device-limited at 0.30 V, so the clock
  moved only from 2.02 to 2.24 / 2.33 MHz and VOUT fell from 0.905 to 0.877 / 0.864 V
  (the driver's losses grow); reverted. Next attempts: a stronger series chain at 0.30 V,
  so the pump has more surplus at 0.80 V (the same change that ss_cold needs), and a
  shorter idle part of the half period.
- **VOUT overshoots to 1.305 V after the 0.30 -> 0.50 V step in series** (function_modes,
  first run, 150-155 us), before RANGE changes; the limiter holds 1.093-1.124 V after.
  The shunt's sink is sized for the parallel pump at 0.64 V; the series pump at 0.50 V
  outruns the detector on the step. Not a row's miss (the stress row is at code 1111,
  0.64 V); open for the limiter's next revision.
- **ss_cold: nothing starts at 0.26-0.30 V.** low_range ss_cold VOUT 0.05 mV, startup
  ss_cold never reaches 0.70 V, function_window ss_cold 0.17 mV with no clock edge in
  the measured window. The oscillator runs at 0.53 MHz at 0.30 V ss 0 C (low_range), but
  the driver's PMOS (about 4 nA/um at 0.26 V ss 0 C) cannot swing the 45 pF phases
  (review C1). Attempts so far: forward body bias of the driver's wells (the fix that made
  tt work, see above). Next: a boosted gate drive for the final stage.
- **The monitor's trip is far too low at ss.** high_range ss_cold (0.50 V, VOUT held at
  1.00 V) shows -78 uA: the shunt sinks from the holding source, so code 1000 trips
  below 1.00 V at ss 0 C. The trim search at ss (27 C) found VOUT only 0.75-0.82 V over
  all codes, and the check run at 0 C settled at 0.750 V (err 369 mV). The reference is
  a few pA at ss 0 C (see the monitor's open note).
- **trimmed_vout at tt 70 C: 60.9 mV against 60 mV.** Code 0100 chosen at 27 C; the
  check runs give 1.097 / 1.067 / 1.048 V at 0 / 27 / 70 C. The search mean at the chosen
  code was near 1.10 V, yet the check from cold at 27 C with the same code settles 33 mV
  lower: in the search a 1 is driven at the tester's 1.10 V, in the check it is strapped
  to VOUT through 10 kohm, and the code steps upward from below; which of the two sets the
  gap is not found yet. ff_hot: 33.6 / 33.9 / 23.2 mV (met). ss_cold: see above.
- **device_stress: 1.691 V at tt** (VIN 0.64 V, code 1111, VOUT 1.18 V), between the gate
  and the body of the output NMOS MNo (xnob): its gate swings on the aux line (VOUT + VIN)
  while its body is the substrate. The tap drivers, with their low side on VIN and
  cascoded inputs, are not the worst pair. Fixes to try: MNo as an isolated NMOS with its
  body on its source (review O1; needs a one-device extraction check first) or a PMOS
  output switch.
- **The review bench's chain-1 current had the wrong sign** (review_parallel printed
  -6.81 uA): the PSP model's [ids] of a PMOS is positive from source to drain. Fixed in the
  deck and rerun: 6.81 uA.

## Benches, trim script and sign-off run time

Runs named "sim BENCH C" here are `signoff sim signoff/velvet_pump.toml BENCH --corner C`
made on the first circuit's blocks (the netlists of run S2), schematic.

- **function_modes' window (review D7).** The locked row now takes the lowest VOUT from the
  first VIN step (150 us), VOUT having reached 0.80 V in series before it; the bench prints
  t080_us and gives no vout_min_v when VOUT never got there. sim function_modes tt: VOUT
  first reaches 0.80 V at 137.1 us, lowest VOUT from 150 us 0.835 V (met), 1.112 V at the
  end. VOUT's peak after the 0.30 -> 0.50 V step is 1.302 V (review D6, the limiter's).
- **Settled starts, attempt 1: VOUT alone.** low_range with only `.ic v(vout)=0.80` (the
  stage nodes from the operating point at VIN = 0) fell to about 0.72 V in the first 30 us
  and read 0.774 V at 50-60 us, rising 2.3 mV/us (sim low_range tt): the empty pump
  capacitors of S3-S4 filled from VOUT through the output switches. Fix: the fixture
  benches/settled.spice puts every stage node on the ideal ladder below VOUT (series or
  parallel); the same bench then read 0.828 V at 50-60 us, still rising 1.3 mV/us, a lower
  bound of the settled value (S2 from cold: 0.905 V at 180-200 us). limiter_step from
  VOUT = 1.00 V gave the same ring as from cold (19.0 mV pp, sim limiter_step tt) in half
  the time.
- **Trim search against the monitor loop (review D5).** With the search and check from the
  settled state (sim trim tt, 27 C: 11 minutes for both transients against 17-20 from cold),
  code 0110 was chosen, the check settled at 1.0957 V against the search's 1.0993 V
  (3.6 mV apart, agreement limit 10 mV) and err 12.6 mV. But the search waveform shows
  what the 33 mV gap of run S2 came from: at every code step VOUT drops 100-150 mV
  (1.002 -> 0.855 V at the 0000 -> 0001 step) and then overshoots (up to 1.33 V), and
  the check run from 1.00 V peaks at 1.42 V at 6 us. The TRIM edge moves the comparison
  node and the shunt answers with its full sink; the loop is far from proportional. The
  step means at 6 us a code still drift by 5-10 mV/us, so the agreement at tt is luck, not
  settling. The monitor's revision owns the cause; the script now fails when the 27 C
  check and the search disagree by more than 10 mV.
- **Stress over whole start-ups (review D6).** One deck running both 0.64 V start-ups
  (parallel, then series with alterparam and reset), 80 us each with every node written,
  took 21 minutes at tt (the series run alone 15 minutes: the shunt sinks 127 uA there),
  over the 20-minute limit for one run. Fix: two benches (stress, stress_series) of 50 us
  each, run side by side. The first run's figures (sim stress tt, code 1111): 1.921 V in
  the parallel start-up across the level shifter's stacked PMOS xdsp1/xdsp2 (source to
  body, a transient), 1.717 V on the aux-line devices (MNo, MNc and the aux NMOS, gate or
  source to body), 1.690 V in the series start-up; VOUT peaks 1.233 V (parallel) and
  1.222 V (series), the series start-up draws 162 uA peak and 127 uA settled from VIN.
- **Stress over function_modes.** sim function_modes tt with every node written (15.8
  minutes with the stress scan): 5.76 V between source and body of the level shifter's
  stacked PMOS xdsp2/xdsp3 at 155 us, the range change: their inner nodes ds2/ds3 swing to
  -4.5 / -2.6 V while SER_B falls. An inner node of a stack of long PMOS with nothing but
  gate coupling to hold it; the level shifter's revision owns it (project row
  device_stress_modes).

- **Sign-off run time, simulator options (ci_time).** Runs "sim BENCH C" on the extracted
  core, one thread each, beside other work on the machine. Without chgtol=1e-15 the settled
  high_range run took 263 s against 411 s at tt with the same figures (10.589 against
  10.593 uA, PCE 56.29 against 56.30 %), and high_range ff_hot 349 s, limiter_step ff_hot
  476 s and low_range ff_hot 884 s ran through. But the trim search at ff_hot, 27 C, a
  settled start like limiter_step's, stopped at 2.09 us ("timestep too small", node vinp),
  as did the 0.64 V start-up of stress at 2.0 us; high_range at tt stopped at 2.40 us with
  reltol 3e-4 or trtol 15 in place of chgtol, and at 1.71 us with a 50 ns print step (so a
  10 ns largest step is part of what holds it). chgtol with trtol 15 ran high_range tt in
  375 s against 411 s with the same figures. Which settled run passes without chgtol is a
  matter of its exact time steps, and a sign-off run that stops on one of them fails, so
  chgtol stays for every bench (not adopted: chgtol per bench, reltol 3e-4, trtol 15, a
  longer step). Kept: the trim decks save only VOUT, the pump core's configuration runs
  beside the IP's, and the runs of a whole-IP bench at ff_hot (5-6 MHz clock) set the time.

- **Where "timestep too small" at the VIN pin comes from (bisection, tt, without chgtol
  and with a 50 ns print step, which fails high_range at 1.71 us).** The pump core alone
  (bench core, ideal clocks through 2 kohm or 200 ohm, VIN from DC or a 1 us ramp) runs;
  the oscillator alone and the oscillator with the driver into ideal or cap_cmim loads run;
  review_clkdrv (oscillator, driver and core, VOUT held) stops at 1.06-1.68 us from DC or a
  ramp, with the schematic core as well as the extracted one; ideal capacitors in place of
  the decoupling's cap_cmim (55 mohm series) change nothing. The trigger lies in the driver
  working into the core from the shared VIN pin, not in the extracted parasitics or the
  decoupling's model; not resolved, chgtol stays. The crossing corner ff 0 C at 0.64 V stops
  limiter_step at 1.36 us even with chgtol (review crossings).

- **Sign-off run time: where the time goes, and three more attempts (ci_time).** Scratch
  decks outside the project: the whole IP in trim's settled start (code 1000, 0.2 uA,
  0.64 V), ff 27 C, one ngspice thread each, four at a time. 10 us took 68 s with 11,389
  time points, 37,285 Newton iterations and 29 % of the points rejected; ngspice's rusage
  put 60 of the 68 s into loading the matrix (evaluating the PSP model; 57 of 63 s with
  KLU, where factoring and solving took 3.3 s), so the run time is device evaluations: time points x
  iterations x device instances (418 lv MOS, 256 of them the drawn core's fingers, which
  Magic writes one device each).
  (1) **KLU** (`option klu`): 63 s against 68 s; not worth a change.
  (2) **reltol.** 20 us: reltol 1e-3 took 15 s against 136 s at 1e-4, but stopped at
  0.53 us ("timestep too small", node vinp); so did 1e-3 with 50 ns steps, with
  chgtol 1e-16, with trapezoidal integration, with gmin 1e-10, abstol 1e-10 or
  1e-13/vntol 1e-7, vntol 1e-4 (at 1.40 us), trtol 3 (1.90 us); 1e-3 ran through only with
  a 2 ns largest step or trtol 1 (105 s and 126 s: no gain). reltol 5e-4 ran 20 us (84 s,
  1.6x); in signoff sim at ff_hot with the merged core below, high_range, limiter_step and
  stress stopped at 0.36, 1.26 and 1.87 us.
  (3) **The drawn core's fingers merged** (a tool that writes the Magic netlist with the
  fingers sharing drain, gate, source, body and length as one device with w, ng and the
  junction areas and perimeters summed; signoff takes such a file through the cell's
  `extracted` key and matched it against the schematic with netgen, "Circuits match
  uniquely"). The DC operating point at 0.64 V tt agreed within 0.2 mV at every node and
  10 us of the trim deck within 1-5 mV; 244 device instances instead of 414 cost 1.08 ms
  an iteration instead of 1.77 ms, and the runs took 1.3-1.6x less (ff_hot, signoff sim:
  trim 27 C 731 s, function_window 660 s, stress_series 711 s, low_range 733 s, figures
  39.39 mV, 1.142 V, 1.547 V, 0.971 V). But the settled start's operating point (VIN 0 V,
  the stage nodes held by .ic) no longer converged: gmin and source stepping failed and
  ngspice's transient operating point began the trim deck at VOUT 0.69 V instead of 1.00 V,
  silently; `rshunt=1e12` (1 pA/V on every node) mended it, and then limiter_step ff_hot
  stopped at 1.25 us. In a survey of the first 8 us of every whole-IP bench at the three
  corners (trim search, stress, stress_series, limiter_step, high_range, low_range,
  function_window), with the statements in another order than signoff writes them, the
  committed netlist and options ran 21 of 21 and the merged core with rshunt 1e13 20 of 21
  (limiter_step ss_cold stopped at 0.67 us); with rshunt 1e11, 1e13, gmin 1e-13 or
  chgtol 1e-16 the ff_hot limiter_step case ran. Which run stops depends on its exact
  time steps, and one stop in a sign-off run's 51 fails it, so the merged core is not
  taken. device_stress ff_hot read 1.516 V with it against 1.499 V in run S4: that row has
  no margin against the simulator's step sequence.
  A deck that reruns itself with chgtol 1e-16 after a stop was tried once in a scratch
  configuration: ngspice finished the second run, but signoff judges the run log, which
  still holds the first run's error, and failed the run; not taken.
  Where that leaves the run time: about 500 CPU-minutes a sign-off run (run S3's run
  folders: trim's nine instances 40 %, stress and stress_series 16 %, startup 9 %,
  function_window 8 %), so 62 minutes on 8 workers at best with the committed options and
  about 40 with the merged core; the 30-minute aim needs about 2.5x fewer Newton
  iterations, which reltol 1e-3 would give if the vinp stop were understood. Open.

## Top level (velvet_pump): VIN decoupling (review C2)

- **The MIM plates alone left 54.5 mV pp on the VIN pin** (sim high_range tt, 0.50 V,
  parallel, VOUT held at 1.00 V, extracted core; 48.7 mV at ss_cold) against the 30 mV
  budget. Fix: MOS capacitance under the four plates. An NMOS with its gate on VIN sits
  depleted at these levels (0.06 pF per 1000 um2 at 0.26 V, ss 0 C, AC run of one
  device); a PMOS in accumulation (gate on VIN, source, drain and n-well on GND) keeps
  2.6 pF per 1000 um2 at 0.26 V and 3.3 pF at 0.50 V, and leaks 11 pA per 1000 um2.
  Attempt 1, 4 x 10,000 um2: 30.9 mV pp at tt, still over. Attempt 2, 4 x 15,000 um2 (each
  under a 16,641 um2 plate): 25.3 / 24.5 / 25.8 mV pp at tt / ss_cold / ff_hot (sim
  high_range, extracted core). The delivered current fell by 3-4 % with it (10.59 -> 10.14
  uA tt, 8.47 -> 8.16 uA ff_hot; PCE 56.3 -> 54.9 % tt, 41.6 -> 40.5 % ff_hot) and
  high_range_pin by 0.3 uW at tt (18.84 -> 18.52 uW); not analysed further, every row of
  that run keeps its margin.

## Whole circuit, this round: open rows and attempts

Run S3 is `.ci/run` on a clean clone of this landing (README): the IP with the drawn core's
extracted netlist and every other block's schematic.

- **ss_cold does not start (low_range, startup, function_window at ss_cold).** Attempts,
  each recorded above: (1) the driver's PMOS in a forward-biased well (first circuit:
  phases dead at ss 0 C); (2) this round, the well's pull-down 1 -> 16 um (both phases
  swing at 0.30 V ss_cold, final PMOS 35 kohm against 10 kohm) with the core's stronger
  chain end (secondary NMOS at L = 1 um, MNo/MNc isolated on VIN): low_range ss_cold
  falls from 0.80 V (0.138 V at 70-80 us in run S3), startup and function_window never
  reach 0.70 V; (3) a boosted gate drive for the driver's final stages, four variants,
  none starts by itself. Three attempts recorded: the rows stay pending with their best
  figures until the whole specification is built. Analysis: at 0.26-0.30 V ss 0 C the
  lv PMOS carries about 1-5 nA/um unless its gate goes below GND, and the chain end's
  NMOS get only the aux swing; both need a gate level outside 0..VIN that starts from
  VIN alone.
- **The monitor at ss (high_range ss_cold -77 uA, monitor_iq ss_cold, trimmed_vout
  ss_cold).** Attempts: three leakage-referenced monitors (first circuit) and the ratio
  monitor of this round, which met the trip, drift and current targets as a block but
  stopped whole-IP runs on its PNP and settles in about 300 us (above). Four attempts
  recorded; the rows stay pending.
- **function_modes** (the window from 150 us, review D7) is met at tt; see the README.
- **low_range's settled start without an operating point (uic) read low with the
  first circuit's monitor**: run S3's tt figure, 0.778 V (rising 4.0 mV/us at 70-80 us),
  came from a run in which every node outside the ladder started at 0 V, the monitor's
  mirror gate too, so its shunt pulled VOUT down in the first microseconds. The uic start
  had been chosen for the ratio monitor, which was then not kept. Fix: the operating
  point again holds the ladder (it converges at tt and ff_hot; at ss 0 C it fails and
  ngspice starts from 0 V, and the row fails there either way).

- **Run S4** (`.ci/run` on a clean clone of commit bbb4fb4, 76.6 minutes; the level
  shifter's revision, the MOS decoupling, the model bench and the planted faults in):
  vp_pump_core SIGNOFF PASS with its layout fault caught; velvet_pump SIGNOFF FAIL on two
  items only, `pending/high_range_iout` and `pending/high_range_pce`: high_range at
  ss_cold, -77 uA before, delivered 8.74 uA at 60.2 % with the revised level shifter, and
  nothing failed under those rows any more. Cause: the row was not rerun at ss_cold after
  the level shifter landed (only tt, and the stress rows). Fix: the two rows removed. Both
  circuit faults were caught (faults 2 of 2). Still open at ss_cold: low_range 0.509 V,
  startup none, trimmed_vout 437-450 mV, monitor_iq 471.5 nA, model_agreement 23.7 %,
  function_window 0.0002 V; device_stress_series 1.557 V at ff_hot and device_stress_modes
  1.568 V at tt, both in the core. device_stress now meets at every corner, at ff_hot by
  1 mV (1.499 V).

- **Where VOUT's overshoot comes from: the monitor's sensing stack, not its comparison
  node.** The stress rows (device_stress ff_hot 1.499 V at S4's gate, device_stress_series
  1.557 V, device_stress_modes 1.568 V) follow VOUT's peaks (1.33-1.38 V) after a strong
  pump outruns the detector (review D6, D9). Scratch block deck, not a product bench: the
  monitor and limiter alone on 100 pF with 0.2 uA, VOUT from 1.00 V, a current source of
  5 or 20 uA switched on at 20 us in place of the pump (0.05 or 0.2 V/us), code 1000. DET
  rose 2.3-2.5 us after VOUT passed the trip at tt and ff 70 C; VOUT peaked at 1.367 /
  1.564 V (tt, 5 / 20 uA), 1.183 / 1.282 V (ff 70 C) and 1.445 / 1.647 V (ss 0 C).
  Attempt: the mirror into Z and the reference sink 4x and 8x wider (the comparison node's
  currents 4x and 8x, the trip condition unchanged in the design): the peaks stayed within
  20 mV (tt 20 uA 1.545 / 1.570 V) and DET's delay within 0.2 us, while the narrow-width
  effect lifted the settled level from 1.11 to 1.18 / 1.25 V; not taken. The delay is the
  sensing stack's own: its nodes carry about 1 nA and the 13.5 fF from VOUT to N1 keeps
  the mirror's Vsg at its DC value on a ramp (so that an ss 0 C start-up does not read as
  a trip), so the mirrored current rises only as fast as the stack's nodes settle. A
  passive clamp cannot stand in: from 1 nA at 1.10 V to the 20 uA surplus by 1.25 V needs
  about 15 mV an e-fold, where a lv stack gives 0.14-0.19 V. Next: a stack several times
  faster (more current in the sensing stack, which the 100 nA monitor_iq allows at tt and
  ff_hot) with a ramp rejection that does not hold the mirror; open.

- **Run S5** (`.ci/run` on a clean clone of commit 6ee27cb with an empty HOME, 88.2
  minutes on 8 cores with `make sweeps` running beside it on two workers): velvet_pump
  SIGNOFF OPEN, every failure on the pending list, faults 2 of 2 caught (616 s);
  vp_pump_core SIGNOFF PASS. Every figure of run S4 came again (the runs are
  deterministic: fixed seeds, one thread a run).
- **Run S6** (`.ci/run` on a clean clone of commit e5f810c with an empty HOME, 104.4
  minutes on 8 cores, `make sweeps` (run W3) running on two workers beside it for 99 of
  them; the IP's spec phase 5580 s, its faults 672 s): velvet_pump SIGNOFF OPEN with every
  figure of runs S4 and S5, faults 2 of 2; vp_pump_core SIGNOFF PASS. signoff now notes
  that limiter_step's operating point converged only by the transient fallback; the run
  logs show the same in trim ff_hot (searches at 0, 27 and 70 C, the 27 C check) and in
  trim ss_cold's 0 C check (below).
- **Run S7** (`.ci/run` on a clean clone of commit 9a4d9dd with an empty HOME, alone on the
  machine): exit 0 in 102.2 minutes (spec phase 5257 s, faults 868 s), against 76.6 minutes
  for run S4 with the same runs; every figure as in runs S4-S6, velvet_pump SIGNOFF OPEN,
  faults 2 of 2, vp_pump_core SIGNOFF PASS. The last spec run to end was stress_series at
  ff_hot, alone for its last minutes. Why the same runs took a third longer than in run S4
  was not looked into (the machine was restarted in between; no per-run times of run S4
  are kept).
- **The settled start's operating point fails at many corners and temperatures, and the
  run then starts elsewhere (pending settled_start_op).** Read in run S5's run logs: in the
  trim at ff_hot (the searches of the 0, 27 and 70 C instances, all run at 27 C, and the
  27 C check) VOUT began at 0.709 V instead of 1.00 V; in the trim's 0 C check at ss_cold at 0.002 V; limiter_step at ss_cold at
  -0.006 V, a start-up where the row asks for a settled start. Again on commit 0de3aa8:
  `signoff sim signoff/velvet_pump.toml limiter_step --corner ss_cold`: dynamic gmin,
  true gmin and source stepping failed, ngspice's transient operating point took over and
  VOUT began at -0.0056 V; the run ended at VOUT 0.677 V mean over 60-80 us (ring 23.0 mV:
  the row is met on the limiter regulating at ss's low trip, review D3). Cause, read in
  ngspice's source (cktload.c): a node held by `.ic` whose row carries no branch current
  has its KCL row replaced by V = ic, so the held nodes are exact; what does not converge
  is the rest of the IP with VIN at 0 V and VOUT at 1.00 V (the monitor and the oscillator
  take part, by the diagnosis below). When the three
  methods fail, the transient operating point (on by default, 10 us in 100 ns steps)
  starts from the held values but does not hold them: VOUT falls by the pump's backward
  current and the shunt's (at ss 0 C the monitor's DET, powered up from 0 V, turns the
  limiter on, review_D3_monitor_powerup, and VOUT is emptied). Survey (scratch decks, not
  product benches; statements in another order than signoff writes them): the starts of
  limiter_step and low_range and of trim's checks at codes 1000, 0110, 0011 and 1100 at 0,
  27 and 70 C, each at tt, ss_cold and ff_hot, 42 decks, a 20 ns transient each. With the
  committed options the operating point failed in 25 of 42 and VOUT began away from its
  .ic in 13. Attempts, same 42 decks: (1) `noopiter` (straight to gmin stepping): 25
  failed, 14 away; (2) gmin 1e-15: 25 and 13; rshunt 1e12 (1 pA/V on every node): 20 and
  7; rshunt 1e13: 22 and 8; the fixed 3f5 ladders (gminsteps=20 srcsteps=20): 42 and 42;
  (3) VIN held at its value during the operating point (the source DC, so that the
  VIN-powered blocks are on): 35 and 24, with noopiter 33 and 23; nodesets on the
  monitor's diode stack (N1-N3 at 153 mV steps below VOUT, and N4): 27 and 14, 28 and 15.
  In signoff's own limiter_step deck at ss_cold, with blocks taken out (diagnosis only):
  without the monitor and limiter, or without the oscillator, the operating point
  converged; without the level shifter, the driver, the limiter alone or the core it
  still failed; the monitor alone with VOUT held needed source stepping (its diode stack
  and leakage reference run on leakage-level currents at ss 0 C, of the order of what
  gmin adds across each junction; those currents were not measured here). None holds every deck,
  and which deck fails moves with the options, so no option is taken. Figures affected:
  the trim at ff_hot met its row with windows that begin 20 us (search) and 30 us (check)
  after a start from 0.71 V rather than 1.00 V (how much of the settled start that leaves
  was not measured); the trim and limiter_step at ss_cold are the monitor's rows (review
  D3). Next: a settled state that does not rest on the operating
  point of VIN at 0 V, such as every node's state written from a run that has settled at
  the same corner (per corner and temperature), or a monitor whose sensing stack has one
  operating point at VIN 0 V; open.

## The behavioural model (model/velvet_pump.sv, tools/model.py)

The model is real-valued SystemVerilog run in Icarus (`iverilog -g2012`): a combinational
module `vp_pump_eq` holds the equations, and `velvet_pump_model` reads a parameter file
(`name = value` lines, `+params=FILE`) and prints `name = value` lines; a missing, repeated,
unknown or garbled parameter, or a value outside its meaning, stops it with `$fatal`
(exit 1). The form, one chain carrying I_chain (series: N = 4, I_out; parallel: two chains
of N / 2, I_out / 2 each):

    VIN_pin = VIN - 1 kohm x ((N_chain + 1) I_chain x chains + I_clk)
    Dickson = VIN_pin + N_chain (VIN_pin / (1 + alpha) - V_sw) - N_chain I_chain / (2 f C)
    VOUT    = min(Dickson, V_lim)

C is one branch's pump capacitance: both branches of the dual-branch pump deliver, one
each half period, so a chain's output resistance is N / (2 f C). For a fixed load current
the input current is known, so VIN_pin is explicit.

The model bench (`signoff sim signoff/velvet_pump.toml model --corner C`, command
`python3 tools/model.py`) takes every parameter from this corner's netlist or block runs:

- N, C and alpha from the pump core in `$SIGNOFF_NETLIST` (the extracted core). The stage
  nodes are the nodes with cap_cmim to P1 or P2 of at least half the largest such
  capacitance: 8 nodes (x1a..x4b), N = 4; the aux stage's 1 x 44.7 um capacitors are left
  out. C: the stage's cap_cmim measured at the corner by a 1 V/us ramp (deck `cap`):
  10.01 pF at tt, 9.01 pF at ff_hot (cap bcs). alpha: the extracted capacitors at the node
  to anything but its own phase, the zero-bias junctions of the diffusions on the node and
  the gate oxide of the gates on it (kit densities typed in from the kit's PSP parameters),
  over the pump capacitance: mean 0.095 at tt, 0.106 at ff_hot. The largest share is the
  gates of the wide secondary NMOS on the complementary branch's node (80 um x 1 um of gate
  on x4a and x4b). The clock phases' own stray (the bottom plates and the phase wiring to
  the substrate, 0.28 pF a phase) loads the driver, not the pumped node: printed as
  alpha_bp (0.007), and counted in the clock draw.
- f, the clock draw and V_sw from one block run (deck `pump`): vp_osc, vp_clkdrv,
  vp_levelshift and vp_pump_core wired as in the top level (its VIN decoupling and wire
  loads), series, the row's VIN through 1 kohm, the core's output held at 0.80 V through
  1 kohm, 30 us from the settled ladder; window 20-30 us. f is the oscillator's rising
  crossings; I_out the current through a 0 V source at the core's VOUT pin; the clock draw
  I_clk = I_in - (N + 1) I_out, the input current beyond the pump's own; V_sw solves the
  Dickson form at that point.
- V_lim: the monitor and limiter alone at code 1000 (benches/iq_copy.spice), supply at
  0.25 V from the operating point for 40 us, then ramped at 2 mV/us to 1.30 V: VOUT where
  DET crosses VOUT / 2 (deck `trip`).
- The transistors (deck `ip`): the whole IP as benches/low_range.sp at 1 uA, 60 us from the
  settled ladder, VOUT averaged over 50-60 us.

Failures and changes while building it:

- **The first block run loaded the core with 100 pF and 1 uA, as the whole IP.** At tt
  (extracted core) its VOUT still rose 0.5 mV/us at 70-80 us (0.807, 0.815, 0.822, 0.828,
  0.832 V over the 10 us windows from 30 us): the stage capacitors, not the output's
  100 pF, set the slow part. V_sw solved from such a point moves with the window (about
  5 mV of V_sw, 20 mV of VOUT, between 30-40 and 70-80 us). That bench gave at tt
  V_sw 101 mV, model 0.8433 V against the transistors' 0.8324 V at 70-80 us, err 1.32 %
  (met), but it took 17 minutes at tt, and at ff_hot (6 MHz clock) an 80 us run of the whole
  IP takes 21.6 minutes (`signoff sim signoff/velvet_pump.toml low_range --corner ff_hot`,
  the same circuit), over the 20-minute limit of one run. Fix: the block run holds the
  core's output at 0.80 V through 1 kohm; its output current settles within 0.5 % by
  20 us (scratch copy of the block deck at tt, 40 us: 1.1913, 1.1815, 1.1759, 1.1759,
  1.1741 uA over 4 us windows from 20 us), so the run is 30 us (3 minutes at tt,
  7 minutes at ff_hot), and the whole-IP run is 60 us.
- **The trip run at ss_cold found DET high below the trip.** The first trip deck powered
  the monitor up from 0 V (to 0.50 V, then to 0.25 V, in 10 us) as benches/threshold.sp
  does, held it 30 us, then ramped at 2 mV/us. At ss_cold DET followed VOUT from the hold
  up to 0.770 V, fell, and rose again at 1.138 V; the limiter sank 0.13 / 1.7 / 8.1 / 18 uA
  at 0.47 / 0.57 / 0.67 / 0.75 V (scratch copy of the trip deck with the limiter's and the
  monitor's supply currents written; tt and ff_hot tripped once, at 1.1747 and 1.1442 V).
  Probable cause (Z was not probed): the power-up edge (25 mV/us) through the monitor's
  6 fF feed-forward to Z is about 150 pA, against a reference of a few pA at ss 0 C, and Z
  is not pulled back within the run. Started from the operating point at 0.25 V (no edge), the same deck at
  ss_cold trips once, at 1.270 V. Fix: the trip deck starts at the hold level from the
  operating point; the bench still fails, with DET's bands over the ramp in its message,
  where DET is high at the hold. The whole-IP run at ss_cold from its settled start (the
  operating point at 0.80 V) falls at 7.9 mV/us with the 1 uA load, about what the load
  alone takes from 100 pF, so the shunt is not seen there; whether the monitor's power-up
  state shunts VOUT in a real start-up at ss 0 C is the monitor's open question (review D3).
- **ss_cold: the model does not follow the transistors (err 23.4 %).** Bench
  `signoff sim signoff/velvet_pump.toml model --corner ss_cold` (extracted core): f
  0.501 MHz, V_sw 150.7 mV solved where the held core delivers -0.013 uA at 0.800 V, clock
  draw 1.41 uA, V_lim 1.270 V; model 0.408 V (the Dickson term) against the transistors'
  0.331 V at 50-60 us, still falling 7.9 mV/us. With the 1 uA load taking 1 uA and the
  100 pF losing 0.79 uA, the pump delivers about 0.2 uA from 0.80 V down to 0.33 V: at
  ss 0 C it is a current-limited source (the driver's final PMOS and the chain's switches in
  subthreshold), which a switch drop constant with current cannot describe; the transistors'
  figure is a falling transient, not a settled level. Not tuned: a second held-output point
  of the same block run (VOUT held low, say at VIN) would give the pump's current at the
  bottom, and where it lies below the load the pump does not hold VOUT at all; that is the
  next step, together with the clock driver's fix at ss 0 C (review D2).

Figures of the bench as committed (`signoff sim signoff/velvet_pump.toml model --corner C`,
one corner at a time, the core extracted, every other block schematic; "model" figures from
model/velvet_pump.sv with those parameters, "transistors" from the whole-IP run):

| corner | f MHz | C pF | alpha | V_sw mV | I_clk uA | V_lim V | model V (set by) | transistors V | err % | ngspice runs (block, whole IP) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.864 | 10.01 | 0.0955 | 106.2 | 3.35 | 1.175 | 0.8245 (Dickson) | 0.8221 (rising 0.75 mV/us) | 0.29 | 2.9, 5.6 min |
| ss_cold | 0.501 | 11.00 | 0.0868 | 150.7 | 1.41 | 1.270 | 0.4085 (Dickson) | 0.3309 (falling 7.9 mV/us) | 23.4 | 0.6, 1.0 min |
| ff_hot | 5.880 | 9.01 | 0.1060 | 87.2 | 14.54 | 1.144 | 0.9084 (Dickson) | 0.9123 (rising 0.09 mV/us) | 0.43 | 6.8, 14.6 min |

The whole bench takes 8.7 / 1.7 / 21.5 minutes at tt / ss_cold / ff_hot; the ff_hot
whole-IP run (60 us at a 6 MHz clock) is the longest single run, under the 20-minute limit
but above the 10 minutes aimed at.

## Sweeps for the datasheet (`make sweeps`, tools/sweeps.py, docs/datasheet.md, Sweeps)

- **Reading the figures of a sweep point.** `signoff sim` prints each run's figures on one
  summary line (`BENCH CORNER k=v ...: name=value, ...`), not as the deck's `name = value`
  lines; the first collector read the latter and found nothing in low_range's log. Fix:
  tools/sweeps.py reads the summary line (parse_sim_log) and refuses a garbled value or two
  summary lines in one log.
- **A load point of low_range through --at.** signoff writes the --at parameters both before
  and after the deck's own `.param iload = 0.5u`, and in ngspice the last `.param` of a
  name wins (checked on a two-line deck): `--at iload=0.2u` sets low_range's load without a
  new deck. The parallel range had no settled bench with a load, so benches/parallel_load.sp
  (low_range's deck with RANGE to the VIN pin, two chains of two, VOUT from 1.00 V) was
  written for it, run through sweeps/sweeps.toml.
- **The model's held point (PCE against VIN, VOUT held at 1.00 V).** The Dickson term is
  linear in the load current in the model's equations, so two model runs give the line and
  a third at the answer checks it (|Dickson - 1.00 V| < 10 uV); no iteration.
- **The model's parameters at other conditions.** The only parameter file of the model
  bench is from its tt run at 0.30 V in series (f, I_clk and V_sw from that block run). The
  model curves hold those parameters at every VIN and in both ranges; the oscillator
  follows VIN (1.54 MHz at 0.40 V and 1.91 MHz at 0.30 V measured on the transistors), so
  curves far from 0.30 V series are an extrapolation of the model, not a fit. Not fixed:
  a block run a VIN (the model bench at --at vdd=...) would give its own parameter file.
- **Start-up at the bottom of the window (run W1, docs/datasheet.md, Sweeps).** startup at tt with
  --at vdd=0.26 and 0.22: VOUT does not reach 0.70 V in 220 us (the measure t070 finds
  nothing; the runs went to their end), where 0.30 V takes 67.9 us and 0.40 V 16.1 us. The
  bench prints only t070, so whether VOUT is slow or settles below 0.70 V is not known from
  these runs (the model, 0.30 V parameters: 0.769 V settled at 0.26 V, 0.583 V at 0.22 V).
  Not fixed: the clock driver's and chain end's revision (review D1, D2) owns it.
- **Trim search step means are not monotonic (run W1).** At tt 0001 reads 29 mV below
  0000; at ff_hot every odd code reads above the even code after it (0111 1.240 V, 1000
  1.150 V). The loop has not settled 6 us into a step (review D5); the chosen codes (tt
  0110, ff_hot 0100) still met the 27 C check (14.6 and 39.2 mV). Not fixed here.
- **Series load at 2 uA (run W1 low_2).** low_range with --at iload=2u: VOUT falls from the
  settled start at 0.80 V to 0.395 V at 70-80 us, still falling 4.7 mV/us (1 uA: 0.832 V,
  rising). The model with tt parameters gives 0.694 V: the chain's output falls off between
  1 and 2 uA far faster than n / (2 f C). Not fixed; the 0.5 uA row is met.
- **`make sweeps` had never run: its targets were not phony.** The project has a folder
  sweeps/ (sweeps/sweeps.toml), so make found `sweeps` up to date and ran nothing (run W1
  had been made by calling tools/sweeps.py directly). Fix: sweeps and sweeps-plots are
  .PHONY. The next `make sweeps` (run W2, 15 points, about 70 minutes two at a time beside a
  sign-off run) then stopped after its runs: `sweeps.py runs` failed the sweep where any
  signoff sim exited non-zero, and signoff sim exits 1 whenever a row is missed or a run
  gives no value, which is the record itself at 2 uA, at 0.22 / 0.26 V and in the trim at
  ss_cold. Fix: exits 0 and 1 are a judged run (collect records its figures, or 'none' with
  the run log's error line; a point never run still fails collect); any other exit fails
  the sweep. The plots were made by `make sweeps-plots` from the same runs; an uninterrupted
  `make sweeps` had not been run then. Run W3 (`make sweeps` on a clean clone of e5f810c)
  ran through the points, curves and plots with exit 0 and W2's figures and plots again;
  the pending row sweeps_end_to_end was removed.
- **A model point's figures cut off by signoff's summary line (run W4).** `tools/sweeps.py
  collect` stopped on "v_lim_v is not a number: '1.1747 and 8 more'": the model bench now
  prints 31 figures, and signoff shortens a long summary line to its first ones and "and N
  more", so the figures the model curve needs (vout_model_v, vout_t_v, err_pct) were not in
  the line at all. Fix: parse_sim_log strips the "and N more" and says the line was
  shortened; collect then reads the missing figures from the run's own log (command.log of
  a command bench, run.log of a deck; exactly one such log, or the point gets 'none' with the
  reason). Tests: a shortened line, the figures read from the run log, no run log.
- **Run W4 (switched-body core, tt, 12 points, trim points not run).** low_2 0.590 V at
  70-80 us, still falling 2.1 mV/us (W2 on the earlier core: 0.394 V); start_0p26 204.2 us
  (W2: none in 220 us); high_0p40 29.7 % and 1.80 uA (W2: 6.0 %, 0.24 uA). The model bench's
  line (V_sw0 -81.3 mV, R_sw 116.8 kohm between 1.06 and 1.74 uA) extrapolates badly: at no
  load its series level sits on the limiter from 0.22 V, where the transistors do not start,
  and in parallel at 10 uA it gives 0.071 V against 1.021 V (model_sweep_params).
- **`make sim` and `make sweeps` on a fresh clone had no GDS.** Both simulate through
  signoff/velvet_pump.toml, whose core is the drawn one (build/gds/vp_pump_core.gds), but
  only `make signoff` made the GDS first: on a fresh clone every run of theirs would stop
  with "there is no file build/gds/vp_pump_core.gds" (seen with `signoff sim` in a
  checkout without build/). Fix: sim and sweeps depend on gds, as signoff does.

## Trim bench once a corner, and the model's switch-drop line (this round)

Runs named "sim BENCH C" are `signoff sim signoff/velvet_pump.toml BENCH --corner C` on the
extracted core with the other blocks' schematics of commit d52c050 (the landed blocks),
before the clock driver, core switches and monitor of this round.

- **trimmed_vout once a corner.** The locked row now runs the trim bench once a corner (at
  27 C) and wants the checks at 0, 27 and 70 C from that one run; tools/trim.py searched
  and checked at the row's temperature only, so every run would have failed the lock.
  Fix: the search runs at 27 C, coarse (0000, 0100, 1000, 1100, 1111) then fine (the codes
  between the two coarse codes that bracket 1.10 V), 8 codes where 16 were stepped; then
  one check transient a temperature, err_mv the worst of the three, and the 27 C check
  against the chosen code's search mean within 10 mV or the script fails. sim trim tt:
  coarse means 0.999 / 1.027 / 1.120 / 1.160 / 1.189 V, fine 0101-0111, code 0101 (search
  1.0964 V, 27 C check 1.0928 V, 3.6 mV apart), errors 22.7 / 16.0 / 31.5 mV at 0 / 27 /
  70 C, err_mv 31.5 mV (met). The run took 33.7 minutes on one thread (coarse 5, fine 4,
  each check about 8): over the 20-minute bound for one run with the landed driver's
  simulator options (reltol 1e-4, chgtol 1e-15), which the driver's bounded edges are to
  lift (review E4). The step between codes 0100 and 1000 is 23 mV a code and between 1000
  and 1100 10 mV a code: the leakage monitor's trim is not even (review D3, E3).
- **The model's switch drop solved at the point it was compared at (review E6).** The model
  bench solved V_sw from one block run with the core's output held at 0.80 V, about the
  whole IP's 1 uA point, so its agreement said little. Fix: two block runs with the output
  held at 0.65 and 0.90 V, V_sw solved at each, and the line V_sw = V_sw0 + R_sw I through
  them (model/velvet_pump.sv takes v_sw0_v and r_sw_ohm); the whole IP at 1 uA is none of
  the fit points. sim model tt: fit points 1.403 uA / 136.4 mV and 0.928 uA / 89.4 mV,
  V_sw0 -2.5 mV, R_sw 99.0 kohm (each stage's drop grows 4x faster with current than the
  ideal output resistance n / (2 f C) = 107 kohm for four stages would add), model 0.8636 V
  against the transistors' 0.8260 V, err 4.55 % (met, the old single-point form gave
  0.03 %). The transistor VOUT still rose 0.85 mV/us at 50-60 us, and the 0.90 V block
  point's current still moved 12 % between 10-20 and 20-30 us: neither run is settled,
  so part of the 4.55 % is the runs' length, not the model.
- **reltol 1e-3 and the stop at the VIN pin, again (review E4).** The boosted driver's
  first cut (phase falls 11-18 ns) with the switched-body core, high_range at tt with
  `method=gear reltol=1e-3` and no chgtol (sim high_range tt): "Timestep too small" at
  0.773 us, node vinp, during the VIN ramp. Bisected on scratch copies of that deck, 4 us
  each: the same stop at the same time with the MOS decoupling taken out (0.633 us), the
  MIM decoupling taken out (0.683 us), both replaced by one ideal 180 pF (0.703 us), every
  cap_cmim (55 mohm in series with the plate) replaced by an ideal capacitor (0.773 us),
  every rppd/rhigh replaced by an ideal resistor (1.873 us), the monitor and limiter taken
  out (0.773 us), the oscillator replaced by a pulse source (0.766 us), the level shifter
  taken out (1.606 us), the core replaced by 45 pF on each phase (3.775 us); only the
  driver replaced by pulse sources on the phases ran the 4 us. With chgtol 1e-15 kept
  (0.768 us), rshunt 1e12 (2.847 us), gmin 1e-14 (1.595 us), itl4 40-100, maxord 2 or
  abstol 1e-11 / vntol 1e-5 it stops too; the committed options ran the 4 us in 51 s.
  At 0.773 us the nodes that move fastest are the level shifter's RANGE latch (its two
  sides 45 and 40 mV in the last 3 ns): the stop comes at a regenerative event anywhere
  in the IP (a latch flip, a driver edge), and the pin, the node of the largest
  capacitance, is the one named. So bounded phase edges do not lift it; the options stay
  `method=gear reltol=1e-4 chgtol=1e-15`.
## Switched-body NMOS switches

Review O1, D1, E2, E7. The secondaries of S1-S4, the output switches MNo and MNc and the
aux NMOS each sit in their own isolated p-well (the kit's isolbox, nBuLay under an n-well
ring), its body switched to the lower of its source and drain by two 2 um x 0.5 um NMOS
cross-coupled in the same p-well (dynamic body bias, as in Kim, Mok and Kim, IEEE JSSC
50(2), 2015). The ring goes to a net that does not lie below the p-well: a secondary's drain
(its stage input; VIN for S1; see the p-well bullet below for the 0.1 V by which the well
rises above it), VOUT for MNo and the aux NMOS, S2 out for MNc. The GSS pull-down keeps an
isolated p-well of its own on VIN; S3's gate-control pair is isolated on VIN as S2's and
S4's. Runs ("core series": `signoff sim review/review.toml review_core_series --corner C
--at vdd=V`, now at fclk = 0.35 MHz; "core parallel": `signoff sim
signoff/vp_pump_core.toml core --corner C`; schematic unless said; variants were scratch
copies of the netlists run with the same decks):

- **First cut: the switched body at the old widths** (secondaries 30 / 40 / 60 / 80 um,
  MNo and MNc 80 um): core series ss_cold 0.30 V 1.104 V (0.763 V before at 0.35 MHz),
  still rising 1.04 mV/us at 200 us; drops 1.9 / 0.8 / 4.4 / 9.5 / 26.9 mV (before at
  0.5 MHz: 10 / 37 / 92 / 107 / 166 mV).
- **Secondaries and MNo/MNc halved (taken)**: 20 / 20 / 30 / 40 um, MNo and MNc 40 um:
  core series ss_cold 0.30 V 1.106 V, rising 1.0 mV/us; drops 4.7 / 4.7 / 9.5 / 10.9 /
  19.2 mV; tt 0.30 V 1.114 V, drops at most 1.2 mV. Core parallel 10.80 uA at tt, 7.06 uA
  at ff_hot (6.66 uA landed): the body fixed on VOUT had given 3.5 uA there through the
  p-well's junction to O4A; with the body switched neither that junction nor the channel at
  zero body bias passes VOUT back.
- **A scratch variant read as a cold start.** Secondaries 10 / 20 / 20 / 20 um with MNo
  and MNc 40 um gave 0.326 V at ss_cold 0.30 V. Cause: the operating point failed (gmin and
  source stepping) and the transient operating point put every node near 0 V, so the
  bench's settled start (.ic) was lost and the run was a cold start. Not a sizing result;
  not rerun. The bench does not say when this happens: check run.log for "Transient op".
- **Open: 0.26 V at ss_cold, 0.5 uA, 0.35 MHz.** Core series (taken sizes): 0.657 V and
  falling 0.56 mV/us; drops 7.9 / 12.1 / 29.2 / 70.5 / 268 mV, against 60 mV. A run with
  the waveforms saved (scratch copy of the deck) shows that it is S4's transfer PMOS, not
  MNo: X4A 0.93-0.97 V, O4A 0.654 V, VOUT 0.652 V. Its gate sits on X3A's low level, so its
  drive is 2 VIN less the previous drop and the two nodes' ripple (I / (2 f C), about
  70 mV each at 0.5 uA, 0.35 MHz, 10 pF): 0.39 V at the start of the half period and
  0.32 V at its end, where the 12 um PMOS passes about 0.25 uA (X4A falls only 35 mV).
  Attempts: MNo and MNc 80 um with 6 pF aux caps: the same 268 mV. S3 and S4 transfer PMOS
  24 and 36 um: 179 mV at the output, 81 mV at S4, 0.703 V falling (1.123 V at 0.30 V) but
  core parallel ff_hot 6.76 uA; S4 alone 24 um: 237 mV, 0.668 V, ff_hot 7.03 uA. Not taken:
  none meets 60 mV and each costs ff_hot current and gate charge. Left to the clock (more
  than 0.35 MHz at 0.26 V) or the chain end's caps.
- **The p-well rises above both sides while the switch conducts.** With Vds near 10 mV
  both body switches are off, and the gate's rise (the complementary node, VIN) lifts the
  well through the channel's capacitance: S4's p-well at 0.80 V against X4A and O3A at
  0.70-0.74 V (ss_cold 0.26 V, scratch run above), about 0.1 V forward to the device's
  junctions and to the ring (on O3A), well under the 0.4 V bound, and a forward body bias
  for the switch. Not measured at ff_hot 0.64 V.
- **Layout: X4A and X4B shorted to P1 in the first LVS** of the new core. Cause: the aux
  stage, wider with four isolated p-wells, put its P1 column's landing pad on the core's
  P1 track 0.16 um from S3's X4B column. Fix: the aux stage is placed where each of its
  columns keeps 0.8 um from every other block's. S4's capacitor columns came within 0.2 um
  of the bottom plate's edge: the stage's capacitors now move out where the device row is
  wider.
- **Layout result**: `signoff run signoff/vp_pump_core.toml -j 2`: SIGNOFF PASS, DRC clean,
  LVS match, the planted fault caught (S4's secondaries W 30 um against 40 um), area
  132,648 um2 (125,873 before), wiring 2.94 pF (2.76 pF); core_parallel_iout on the
  extracted core 10.52 / 11.74 / 6.72 uA at tt / ss_cold / ff_hot (9.76 / 9.81 / 6.43 uA
  before). The switched-body p-wells are 185-303 um2 of nBuLay each (4,180 um2 with the
  VIN wells). Magic puts only the wires' capacitance (about 1 fF) on the p-well nets: the
  p-well's junctions to the devices are in the MOS model, its junction to nBuLay and the
  ring is not in the extracted netlist. That junction sits between the p-well and a steady
  net (the ring), and the p-well moves by about the node's ripple and the switch drop in a
  period, so its charge a cycle is small; it is not counted in alpha here.
- **Extracted core, series and whole IP.** Core series on the extracted core (`--out`
  folder of its own, no --schematic), ss_cold 0.30 V: 1.089 V, rising 1.02 mV/us; drops
  5.7 / 7.7 / 12.5 / 13.4 / 22.7 mV. Whole IP `signoff sim signoff/velvet_pump.toml
  high_range --corner tt` (extracted core): 10.68 uA, PCE 55.8 %, 19.21 uW (10.26 uA,
  55.5 %, 18.5 uW before), clock 1.60 MHz, VIN ripple 28.4 mV. The input power rose with
  the output current. Halving the secondaries and MNo/MNc barely moved PCE: their gates
  are not the stray that review E7 named (in subthreshold a gate is far below W L Cox).
  The VIN pin still draws 3.94x the output current where the chains need 3x: not yet
  found where the rest goes.
- **Device stress and start-up with the switched bodies** (whole IP, extracted core, one
  corner each): `sim stress_series --corner ff_hot` 1.382 V (run S4: 1.557 V, S3's
  gate-control NMOS source to body, now on VIN), worst the Sc gate inverter's PMOS, drain
  to gate, VOUT peak 1.383 V; `sim stress --corner ff_hot` 1.441 V (S1's gate-control NMOS,
  source to its GND body); `sim function_modes --corner tt` vout_min 1.084 V, stress
  1.359 V (run S4: 1.568 V, S4's secondary drain to its GND body), VOUT peak 1.358 V;
  `sim startup --corner tt` 55.6 us at 0.30 V (69.8 us before), none at 0.22 V as before.
  stress_series at tt and ss_cold and stress at tt and ss_cold were not rerun.

## Clock driver with boosted gates (first attempt, not taken)

The driver of review D2/C1/E1/E4: final NMOS gates on a boosted rail VPP from an all-NMOS
cross-coupled doubler pumped from OSC and its complement (never from the phases), final
PMOS gates bootstrapped below GND through 1.8 pF from a VPP-level kick node, non-overlap
sensed in the VPP domain, gate edges slewed by rhigh resistors (netlist/vp_clkdrv.spice
header). Scratch runs are block decks (vp_osc + vp_clkdrv + the schematic pump core, VOUT
held, the review_clkdrv set-up) under build/; bench runs are `signoff sim review/review.toml
review_clkdrv --corner C [--at vdd=V]` on the extracted core.

- **Relaxation oscillation of the phase that rises second** (scratch, ff 70 C, 0.64 V):
  the other phase, kicked 0.1-0.15 V up through the core as this one rose, switched the
  sensor NMOS back on, so E1 toggled every 20-40 ns and VPP sagged to 0.5 V. Fix: the
  sensor node is a set-only latch (keeper PMOS, sensor cut by EB once set), cleared by the
  clock.
- **A series output resistor lengthened the rise to 120-340 ns** (scratch, ff 0.64 V: 1.5
  kohm rppd between the devices and the phase, meant to bound the edge into the phase's
  3 pF of fast load): the pump's charge transfer flows through it. Removed; the gates are
  slewed instead (GN rises through about 800 kohm, KP falls through about 100 kohm), the
  turn-off edges stay fast.
- **A long final NMOS (4 um / 2 um) could not hold its phase low** (scratch, ff 0.64 V:
  2.5 kohm; the phase sat 0.1-0.3 V up for 100 ns after the other rose). Fix: 8 um /
  0.5 um with the slewed gate.
- **NMOS pull-ups for the flying caps (gate at VPP) cannot lift them at low VIN**: the
  gate needs VIN + 0.3 V above the source, more than 2 VIN at 0.26 V (scratch, ss 0 C,
  0.26 V, VPP set to 0.45 V: KA rose to 0.06 V and VPP decayed to 0.30 V). Fix: the flying
  caps are driven by the same bootstrapped PMOS stage as the phases.
- **Open: the driver does not start at 0.30 V and below.** review_clkdrv ss_cold 0.26 V:
  VPP 0.16 V, both phases near 0.165 V, no edge; ss_cold 0.30 V: VPP 0.18 V, phases near
  0.20 V, no edge (scratch: the same at tt 0.30 V, VPP 0.25 V). From VIN alone VPP only
  precharges to about VIN - 0.05 V (tt) or - 0.1 V (ss 0 C) through NMOS diodes; the VPP
  logic then runs as VIN-level logic without forward bias (six stages, 0.1-1 us each) and
  falls out of step with OSC, and its switching load (about 0.85 pF a period: kick nodes,
  final gates) is more than the doubler's 3 pF caps can be restored to in a half period.
  Attempts (all scratch, tt and ss 0 C at 0.30 V): a start-up doubler of 50 fF on OSC
  (3 nA at 0.26 V ss 0 C, VPP still below VIN after 40 us); a ratioed entry gate (SB
  never rose: 0.6 nA); an input-gated cross-coupled level shifter (the one kept; it
  toggles once VPP exceeds VIN); the boosted pull-downs of the flying caps in series
  with OSC-gated NMOS so that a logic out of step cannot hold them (kept); VIN-level
  start-up inverters on the flying caps (kept; the caps then swing 0..VIN but VPP stays
  below VIN); self-timed PMOS output switches (kept, no change); forward-biased VPP
  wells (the logic toggled at tt 0.30 V, VPP still 0.25 V, and the bias passed 0.4 V at
  ff 70 C; removed). Next: hold the kick and final-gate drivers idle until VPP passes
  about 1.5 VIN, so that the start-up path only charges the rail, and a start-up path
  whose current does not hang on a VIN-level PMOS.
- **Open: E4's trial does not finish.** review_clkdrv with `method=gear reltol=1e-3` (no
  chgtol) stops with "timestep too small ... node vinp" at 1.63 us (ff_hot 0.64 V) and
  2.32 us (tt 0.50 V), extracted core. Scratch, schematic core, tt 0.50 V: the same stop
  at 2.95 us, at a rising OSC edge while both phases stand still; with 45 pF capacitors in
  place of the core, and with the previous driver on the core, 6 us run to the end.
  Neither removing the logic-timed output switches nor slewing the flying caps' fall
  (20 kohm) moved it. So bounded phase edges (falls 11-18 ns here) are not enough; the
  trigger lies in the driver and core together at an OSC edge, not located.
- **Figures, this driver** (review_clkdrv, extracted core, committed options):

| corner, VIN | fclk MHz | P1 / P2 high (VIN pin) | ron P / N kohm | rise / fall ns (% period) | gate uW | VPP mean / min V | GP1 min V | stress V | time points / us |
|---|---|---|---|---|---|---|---|---|---|
| tt 0.50 V | 1.59 | 0.444 / 0.432 (0.462) | 0.80 / n.a. (P1 low -6 mV) | 30 / 18 (4.8 / 2.9) | 2.18 | 0.75 / 0.44 | -0.25 | 1.08 | 1050 |
| ff_hot 0.64 V | 1.73 | 0.546 / 0.524 (0.562) | 0.44 / 0.50 | 314 / 11 (54 / 2.0) | 4.55 | 0.88 / 0.53 | -0.24 | 1.26 | 1144 |
| ss_cold 0.30 V | 0.51 | no swing (0.20 V both) | - | - | 0.07 | 0.18 / 0.18 | 0.13 | 0.23 | - |
| ss_cold 0.26 V | 0.29 | no swing (0.165 V both) | - | - | 0.04 | 0.16 / 0.16 | 0.10 | 0.18 | - |

  The ff_hot rise is measured to 90 % of the VIN pin's mean: the pin sags to about 0.51 V
  while the pump draws each phase's charge through 1 kohm, and the phase follows it (the
  driver's own rise, scratch, is about 40 ns). The gate power at tt 0.50 V is over the 2 uW
  budget (the first driver: 1.03 uW). Time points per microsecond are accepted points over
  the 40 us run; the first driver's figure (review E4) was about 1,100.
- **Whole IP with this driver** (`signoff sim signoff/velvet_pump.toml high_range --corner
  tt`, extracted core): iout 7.63 uA, PCE 43.7 %, pin 17.5 uW, clock 1.59 MHz, VIN-pin
  ripple 17 mV pp: the rows are met, but below the first driver's 10.26 uA and 55.5 % (its
  final PMOS was 0.19 kohm at 0.50 V tt, this one 0.80 kohm, and the gates take 2.2 uW
  against 1.0 uW). low_range at ss_cold was not run: the driver does not start there.
- **Not taken.** The driver above is kept on record only: it does not start at 0.30 V and
  below, where the landed driver (netlist/vp_clkdrv.spice) swings both phases at 0.30 V
  ss_cold, and it delivers less at tt. The landed driver stays; the second attempt
  follows.
- **The fit points too close with the switched-body core.** sim model tt with the new core
  (landed driver): the block runs held at 0.65 and 0.90 V delivered 1.75 and 1.63 uA, too
  close for a line (the bench refuses currents less than 0.2 uA apart): at 0.30 V tt the
  landed driver's final PMOS, not the switches, sets the current, and the pump behaves
  nearly as a current source over that range. Fix: the upper hold at 1.00 V.
- **The whole-IP run of the model bench no longer settled.** sim model tt (switched-body
  core, landed driver, holds 0.65 / 1.00 V): the transistors read 1.031 V at 50-60 us and
  still rose 3.6 mV/us from the settled start at 0.80 V, where the model's Dickson term
  (1.498 V) put VOUT on the limiter's 1.175 V: 13.9 %. And both block currents (1.75 and
  1.44 uA) lay above the row's 1 uA, so the line extrapolated (V_sw0 -301 mV, R_sw
  248 kohm: the pump behaves as a current source, which a drop in series with a Dickson
  chain describes poorly). Fix: the whole-IP run starts at 1.00 V, and the holds move to
  0.70 and 1.10 V so that the row's current lies between the fit points.

## Clock driver: bootstrapped final gates (second attempt, not taken)

The driver of review E1 without a boosted rail: the landed VIN-level NAND pair and taper
(forward-biased well NWD) kept as the start-up path and predriver; each final PMOS gate G
bootstrapped below GND (netlist/vp_clkdrv.spice header). A capacitor CB (0.86 pF) sits
charged to VIN while the phase is low (its plate K, the predriver node that also drives
the final NMOS, at VIN; its other plate M at GND through an NMOS gated by K); as the
phase turns on an NMOS joins M to G, then K falls and kicks G and M below GND. Scratch
runs are block decks under build/ (vp_osc, this driver and the schematic pump core, VOUT
held, the review_clkdrv set-up, 40 us); bench runs are `signoff sim review/review.toml
review_clkdrv --corner C --at vdd=V` on the extracted core.

- **The suggested bootstrap cannot go below GND.** CB from the predriver node to G with
  G clamped at VIN while the phase is low moves G from VIN to (1 - k) VIN when the
  predriver falls, never below GND; the first cut (CB on G, a series NMOS pair pulling G
  to GND between B rising and K falling) reached +0.04 V at 0.30 V ss 0 C (scratch): K
  fell before the pull-down had moved G. Fix: the separate plate M, held at GND while
  the phase is low and joined to G as it turns on: G reaches -0.18 V at 0.30 V ss 0 C
  (-0.6 VIN). An NMOS on M leaks from GND once M is a threshold below it, which clips G
  at -0.19..-0.21 V at 0.50-0.64 V (stress 0.77 V at ff_hot).
- **At 0.26 V ss 0 C the VIN-level logic is too slow for the half period.** Scratch,
  0.26 V ss_cold, clock 0.29 MHz: from OSC's rise to P1's kick there are nine gate delays
  (OSCB, A2, B2, K2, P2's fall, F2, A1, B1, K1) of 0.15-0.4 us each, four of them weak PMOS
  rises at about 5 nA/um; P2's fall alone takes 0.4 us because G2 returns from -0.15 V
  only to about GND with K2's rise and the VIN-level clamp does the rest. The chain
  outlasts OSC's high time (about 1.4 us), so P1 never rises. Attempts (all scratch
  0.26 V ss_cold): NAND and sensor PMOS 6 -> 12 um (no change); an inverter pair on OSC
  (OSC's rise went from 1 us to 0.5 us: the NAND's 12 um PMOS had loaded the oscillator's
  4 um output PMOS) with P1's NAND on the second inverter OSCD, whose fall a 1 um / 4 um
  NMOS delays by about 0.7 us (kept: both phases then swing, 94 / 91 % of VIN, but P1 and
  P2 each skip cycles); a 1 um / 6 um NMOS there (P2 stopped instead); CB 0.43 pF and
  NMOS pull-downs of B from OSC directly (P2 stopped; P1 settled into OSC's low half). On
  the extracted core (bench, below) P1 does not rise at all. Open; next: a logic path
  from OSC to each phase's turn-off with no more than two VIN-level PMOS rises, or the
  oscillator's own edges (its 4 um output PMOS) faster at 0.26 V.
- **Figures, this driver** (review_clkdrv, extracted core, committed options):

| corner, VIN | fclk MHz | P1 / P2 high (VIN pin) | ron P / N kohm | rise / fall ns (% period) | gate uW | G1 min V | stress V | NWD fb V |
|---|---|---|---|---|---|---|---|---|
| ss_cold 0.26 V | 0.29 | P1 no rise (swing 13 %), P2 0.247 (0.260) | - / 5.8 | - | 0.07 | +0.23 (no kick) | 0.41 | 0.22 |
| ss_cold 0.30 V | 0.49 | 0.288 / 0.276 (0.297) | 5.5 / 12.9 | 809 / 123 (40 / 6.1) | 0.18 | -0.18 | 0.48 | 0.26 |
| tt 0.50 V | 1.60 | 0.451 / 0.445 (0.453) | 0.15 / 0.24 | 307 / 1.8 (49 / 0.3) | 1.71 | -0.21 | 0.67 | 0.35 |
| ff_hot 0.64 V | 1.79 | 0.554 / 0.536 (0.552) | 0.10 / 0.12 | no figure / 1.0 (0.2) | 5.83 | -0.19 | 0.77 | 0.41 |

  The rise times are to 90 % of the VIN pin's mean: the phase climbs its last tenth while
  the pump draws its charge (landed driver at tt 0.50 V: 293 ns); the ss_cold 0.30 V rise
  of 809 ns is the first rise after 25 us and not read further (scratch, schematic core:
  about 20 ns). At ss_cold 0.30 V P2 sits above the middle only 21 % of the time against
  45 % for P1 (the bench's m_h2, m_h1): it skips cycles on the extracted core. The ff_hot
  rise measure triggered out of order (negative); scratch, schematic core, an earlier
  sizing: 57 ns, 10 % of the period. Landed driver for comparison (schematic core, before
  the switched-body core): ss_cold 0.30 V final PMOS 35 kohm, NMOS 11 kohm, edges 6.3 /
  5.4 %; tt 0.50 V 0.19 / 0.27 kohm, gate 1.03 uW; ff_hot 0.41 V well bias, 4.44 uW.
- **Whole IP with this driver** (extracted core): `signoff sim signoff/velvet_pump.toml
  low_range --corner ss_cold`: VOUT 0.673 V at 0.30 V, 0.5 uA, falling 0.54 mV/us at the
  end (row: 0.80 V; landed driver 6 mV: its phases did not pump); clock count none (fewer
  than ten periods in the window, as before).
  `high_range --corner tt`: 10.52 uA, PCE 53.1 %, 19.90 uW, clock 1.60 MHz, VIN-pin ripple
  31.3 mV pp (landed driver on the same core: 10.68 uA, 55.8 %, 19.21 uW, 28.4 mV): the
  rows are met, 0.1 uW under the input-power limit; the gates take 1.71 uW against 1.03 uW
  (CB's VIN of swing twice a period, the joined M). function_window at ss_cold (0.26 V
  from cold) was not run: the block bench at 0.26 V shows P1 does not rise.
- **Verdict.** Better than the landed driver at ss_cold 0.30 V (final PMOS 5.5 against
  35 kohm, both phases above 90 % of VIN, low_range 0.673 V against 6 mV), not yet the
  row (0.80 V; the core alone with ideal clocks gives 1.089 V there): P2 skips cycles and
  the final NMOS is 12.9 kohm. No better at 0.26 V (P1 does not rise). Slightly worse at
  tt 0.50 V (PCE 53.1 against 55.8 %, ripple over the 30 mV budget).
- **Landed driver on the switched-body core, for the record.** `signoff sim
  signoff/velvet_pump.toml low_range --corner ss_cold` on main with the landed driver and
  the switched-body core (extracted): 0.526 V at 70-80 us (0.585 V at 50-60 us), falling
  2.9 mV/us; the 6 mV quoted above came from a run in another work tree that was not
  looked into (a settled start lost to the transient operating point would read so).
- **Not taken.** It misses low_range at ss_cold as the landed driver does, does not start
  at 0.26 V, and costs PCE and input-power margin at tt (19.90 against 19.21 uW, limit
  20 uW). The landed driver stays; the bootstrapped gate (plate M joined to G) is the part
  to keep for a third attempt, with a faster OSC-to-turn-off path at 0.26 V.

## Ratio monitor on a self-biased reference (vp_monitor candidate; review D3, D4, E3, E5, L1, L2; not taken)

The leakage-referenced monitor is replaced by a trip built from ratios,
VOUT_trip = Vbe + dV1 + dV2 + dV3 + dV4: a diode-connected pnpMPA (collector and base on
GND) on a current source, and four PMOS cells (a narrow diode against a wide follower, same
L, bodies on their sources) whose Vsg differences are n Vt ln(density ratio). The bias is a
weak-inversion beta multiplier (P1 : P2 = 1 : 8, a 20 Mohm rhigh) of about 3 nA at tt 27 C;
every branch is a copy of it. The trim switches ratios (follower widths and the decision
current), so the steps are PTAT like the sum. No 50 Mohm string, the PNP in no loop. Block
runs are schematic, monitor + limiter alone (`signoff sim review/review.toml BENCH`);
scratch decks under build/ are named as such.

- **PMOS wider than about 16 um in one finger conduct less than narrower ones** in this
  kit's model (scratch DC deck, tt 27 C, |Vgs| 0.14 V: 1.25 nA at W = 16 um, 0.25 nA at
  32 um, L 2 um). The first core (P2 32 um) had no running state. Fix: every wide PMOS
  split into fingers of at most 8.5 um (`ng`); 32 um in four fingers then gave 2.67 nA.
- **NMOS copies at nA do not copy.** Stacked L 0.13 um pairs copied about 4x through DIBL
  (the core settled at I R1 = 16 mV, not Vt ln 8); long devices sit at 30-60 mV Vgs at
  ff 70 C, below 4 Vt. Fix: self-cascode units, an L 0.13 um device setting the current
  under an L 1 um device that takes the drain voltage.
- **A follower's current is a PMOS copy less an NMOS copy**, so each cell's dV moves with
  the NMOS-to-PMOS copy ratio; a narrow diode (0.3 um) against a wide follower also put a
  narrow-width term in dV (117 / 108 / 92 mV at ss / tt / ff, 27 C, scratch DC deck).
  Fix: diodes and followers of one length and no narrow devices; the remaining process
  spread at code 1000, 27 C, is 1.110 / 1.097 / 1.071 V at ss_cold / tt / ff_hot
  (review_mon_trip, final netlist), within two codes of 1.10 V everywhere.
- **The nA chain could not follow a VOUT step**: after a 0.95 -> 1.30 V step the trip read
  8-25 us late (scratch ramp decks). Causes, in order: R1's film capacitance to the
  substrate held RS (the core current collapsed for tens of us); PG behind the copies'
  gates; the follower sources A1..A3 slewed by 1.5u into their n-well capacitance. Fixes:
  R1's body on an n-well at VOUT, 100 fF from VOUT to PG, 216 fF to each A node and 20 fF
  to each diode node. 60 fF on the diode nodes made DET rise to 0.38 V during the ss 0 C
  power-up and was dropped.
- **DET rose during power-up** (0.65 V at VOUT 0.5 V, ss 0 C, 25 mV/us, scratch deck):
  while the core's start-up overshoots, the decision pull-up at Z2 acts before the PNP
  branch. A clamp released by GSU came too early. Fix: RDYB clamps Z2 and DET until the
  PNP's emitter first comes up, then latches. review_mon_powerup ss_cold: DET at most
  0.13 V while VOUT < 0.95 V, the limiter at most 0.2 nA.
- **Mismatch**: with 0.3/0.13 um NMOS current-setting devices, threshold (10 samples, tt)
  spread 1.08-1.27 V and 2 samples gave no trip. The NMOS units 4x wider (the mirror 2x)
  and the cells re-centred: threshold tt sigma 44 mV, 1.018-1.198 V (`signoff sim
  signoff/velvet_pump.toml threshold --corner tt`); on the final netlist, with the bench
  now holding 0.90 V before its ramp (a sample can trip below 1.00 V): sigma 42.1 mV,
  1.024-1.196 V. The top sample lies about 5 mV beyond the lowest code's reach.
- Results, final netlist (review_mon_trip: code 1000 at 0 / 27 / 70 C; codes 0000 and
  1111 and the mean step at 27 C): tt 1.102 / 1.097 / 1.100 V, 0.990-1.188 V, 13.2 mV;
  ss_cold corner 1.117 / 1.110 / 1.109 V, 1.003-1.202 V, 13.3 mV; ff_hot corner 1.073 /
  1.071 / 1.082 V, 0.964-1.161 V, 13.1 mV. Drift from 27 C at most 11 mV; code 1000 at
  70 C at least 1.082 V. (The tt run predates the ready latch and the 15 fF slope path;
  review_mon_step tt's 2 mV/us copy on the final netlist read 1.098 V.) monitor_iq (70 C,
  worst of codes 1000 and 1111): ff_hot 49.5 nA on the final netlist (shunt 0.21 nA); tt
  30.4 nA and ss_cold 24.0 nA on the first cut, before the NMOS units were widened and the
  latch added.
- **Open: the loop is slow and limit-cycles.** review_mon_step tt (final netlist): DET
  rises 3.9 us (5 uA surplus) and 1.9 us (20 uA) after VOUT passes the trip, VOUT peaks
  at 1.248 / 1.351 V and then cycles 313 / 280 mV peak to peak; a one-LSB code step cannot
  be read in that ripple (lsb 19 mV, still moving 90 us after the step). Without the ready
  latch and with a 5 fF slope path it cycled 443 / 393 mV. Cause: each decision node
  (NM, Z2, Y) moves by about 1 nA into several fF, so DET answers in microseconds while
  the pump slews 50-200 mV/us, and DET then drives the shunt fully on; the ramp at
  25 mV/us reads 0.15-0.22 V late at ss_cold (review_mon_powerup: 1.296 V). What is left
  to try: a decision stage that draws current only near the trip (class AB), a shunt
  driven proportionally from Z2 rather than through two inverters, and fewer cells.
  Whole IP: `signoff sim signoff/velvet_pump.toml limiter_step --corner tt` (VIN 0.64 V,
  extracted core, final monitor): ring 251 mV peak to peak over 60-80 us against 120 mV
  (the leakage monitor: 16.7 mV), mean VOUT 1.060 V. limiter_stability fails with this
  monitor; ss_cold and ff_hot were not run.

### The monitor's loop made proportional-integral (review E5)

Runs are schematic, monitor + limiter alone, unless named as the whole IP; scratch decks
under build/ are named as such.

- **The output was bang-bang**: Z2 -> two inverters -> DET turned the shunt fully on, and
  Z2 moved by 1 nA into about 20 fF, so DET answered 2-4 us late and VOUT cycled about
  0.3 V. Fix: INV1 with a Miller capacitor (XCM, 4.7 fF) from Y to Z2 and the slope
  capacitor XCF (now 44 fF) from VOUT to Z2 form a PI stage: Y = -(XCF/XCM) VOUT plus the
  integral of the comparison current; Y drives a stacked PMOS (XMO) into a diode stack
  (XMD) that the limiter pair mirrors about 2x, so the shunt current is continuous in
  VOUT and the settled VOUT is where F4's copy equals I_p. First cut (scratch step deck,
  tt, 5 / 20 / 65 uA surplus): settled ripple 1-2 mV, but peaks 1.29 / 1.40 / 1.49 V.
- **Windup**: below the trip Z2 fell to GND and Y rose to VOUT; both had to come back
  (0.3 V and 0.5 V) before the shunt conducted, and VOUT overshot by 0.2-0.4 V. Fixes:
  XCL clamps Z2 from below (two replicas of INV1's NMOS on a u/4 copy), INV1's pull-up
  is a 4u copy (a low switching level, so Z2's working level is about 60 mV above the
  clamp at tt), XCM cut from 15 to 4.7 fF (Y's swing costs less VOUT). Scratch step
  deck, tt: peaks 1.144 / 1.168 / 1.206 V. Long (L 0.5-2 um) NMOS in the clamp made the
  clamp sit above INV1's threshold at ff 70 C (monitor 265 nA at VOUT 1.00 V); all its
  NMOS are L 0.13 um now.
- **The settled level moved 40 mV low** (1.058 V at tt: the old trip read DET after Z2's
  slow climb; the clamp's sub-threshold current also adds to I_p). Attempts: I_p / 3
  (XZa L 6 um) re-centred it but the clamp's current then diluted TRIM0's step to
  5.1 mV; F4 and F4x 3x wider re-centred it (review_mon_step tt: settled 1.093 V, TRIM0
  step 9.7 mV) but F4's larger gate capacitance coupled E's power-up jump into G4.
  Fix kept: F3 and F3x 3x wider (dV3 up by n Vt ln 3, TRIM2's ratio kept).
- Results, final netlist: review_mon_step tt: VOUT peak 1.190 / 1.179 V (5 / 20 uA),
  DET at 0.3 V 1.35 / 0.24 us after VOUT passes the ramp copy's trip, settled ripple
  0.09 mV peak to peak, settled VOUT 1.095 / 1.096 V; TRIM0 step (code 1000 -> 1001,
  20 uA surplus) 10.1 mV, within 5 mV of its final mean 1.4 us after the step and within
  2 mV 4.6 us after. review_mon_step ss_cold (0 C): peaks 1.132 / 1.189 V, ripple 1.0 /
  1.4 mV, settled 1.094 / 1.095 V; its code step is not readable: copy C still drifts
  down 20 mV from 100 to 180 us (the nA chain re-settling after the 60 us surplus step),
  so lsb_mv reads -15 mV. review_mon_trip tt (loop open, DET at half VOUT): code 1000 at
  1.113 / 1.114 / 1.122 V at 27 / 0 / 70 C, 0000 1.008 V, 1111 1.203 V, 13.0 mV a code.
  monitor_iq ff_hot (70 C): 71.3 nA (monitor 67.2, shunt 4.1), within the 100 nA row but
  over the 60 nA budget (the clamp's current, INV1's 4u when Z2 is near its clamp, and
  XMO's leakage into the diode that the shunt mirrors).
- **Open: a fast power-up ramp trips the loop.** Scratch power-up deck (copy of
  review_mon_powerup, ss 0 C, 25 mV/us, final netlist): Z2 leaves its clamp near VOUT
  0.93 V and Y falls, so the shunt conducts before VOUT reaches 0.95 V (on the F4-wide
  netlist review_mon_powerup ss_cold read DET 0.87 V and 47 uA). During the ramp G4
  reads high (F4's current falls to a few tenths of I_p at VOUT 0.94 V), and Z2 now rests
  60 mV below its working level instead of at GND. Not fixed: the clamp (anti-windup)
  and the margin against a ramp ask for opposite things; a clamp released only once
  VOUT has been above the trip, or a slower-tracking clamp reference, are left to try.
- Whole IP: `signoff sim signoff/velvet_pump.toml limiter_step --corner tt` (VIN 0.64 V,
  code 1000; schematic monitor, limiter and small blocks with the drawn core, as signoff
  reports it), final netlist: ring 41.3 mV peak to peak over 60-80 us (at most 120 mV:
  limiter_stability met; the bang-bang monitor gave 251 mV), mean VOUT 1.094 V. An earlier
  cut (I_p / 3) gave 41.0 mV, mean 1.085 V. The block alone settles to 0.1 mV, so the
  41 mV is not a limit cycle of the monitor; its source (the pump's clocked delivery
  against the loop's gain, as the leakage monitor's 16.7 mV suggests) was not looked at,
  and it is above the trimmed window's 20 mV. ss_cold and ff_hot were not run.
- **Not taken in this landing, kept as a candidate.** Its last netlist is
  netlist/candidates/vp_monitor_ratio.spice (subcircuit vp_monitor_ratio; its limiter
  mirrors the diode XMD, which the product's vp_limiter does not), used by no
  configuration. Its loop was met at tt only (limiter_step 41.3 mV) after the whole
  sign-off run of this landing had to start; at ss 0 C it turns the shunt on during a
  25 mV/us power-up, its idle current at ff 70 C is 71.3 nA (budget 60 nA), and the rows
  that hang on the monitor (trimmed_vout, monitor_iq, limiter_stability, the stress
  start-ups, startup, function_modes) were not run with it at every corner. The landed
  leakage monitor stays in netlist/vp_monitor.spice, and its planted fault
  (monitor_feedforward_on_n1) with it; the candidate's fault (the reference resistor at
  l = 0.61 mm, caught by monitor_iq on the first cut) goes in with it.

## Ratio monitor tried in the product (not taken)

The ratio monitor of the section above was made the product's vp_monitor (ports unchanged;
netlist/vp_limiter.spice's stacked shunt mirroring its diode XMD, the same devices), with
the fixes below, and its rows run on the whole IP. It is not taken: the trim search cannot
read it (refused at tt, where the leakage monitor meets 31.8 mV), device_stress at ff_hot
misses with it (1.52 V; the leakage monitor 1.441 V) and 2 of 10 threshold samples give no
trip. Its last netlist is netlist/candidates/vp_monitor_ratio.spice (subcircuit
vp_monitor_ratio); its planted fault (R1 at l = 0.61 mm, caught by monitor_iq at every
corner on a patched copy: 424.8 / 338.1 / 561.0 nA at tt / ss_cold / ff_hot) goes in with
it. Runs are `signoff sim` with this monitor in vp_monitor's place
(schematic monitor, limiter and small blocks, the drawn core where the bench has it) unless
named as a scratch deck (a copy of a bench under build/ with probes added).

- **The shunt came on during a fast power-up** (review_mon_powerup ss_cold, the candidate:
  DET 0.87 V and 46.8 uA before VOUT reached 0.95 V; Z2 left its clamp at 0.89 V). Cause:
  in a 25 mV/us rise the chain reads about 0.2 V early: the 216 fF from VOUT to A1..A3
  push several times u/2 through the followers and G4 reads high, so F4's copy falls
  below I_p. XCF's share of the ramp (44 fF x 25 mV/us, 1.1 nA) is small: without XCF,
  or with a 0.75u sink on Z2, the ramp still tripped at 0.91 V (scratch deck, ss 0 C).
  Fix: an arming level. Until VOUT - Vbe exceeds the Vsg of a weak PMOS (XHP, 0.3/5 um)
  at u, a 4u sink (XZH) holds Z2 on its clamp (the clamp supplies it, so Z2 sits at the
  clamp, not at GND, and the loop starts from there). Arming level (scratch deck, first
  cut, code 1000, 2 mV/us from 0.70 V): 0.44 / 0.70 / 0.74 V at ff 70 C / tt 27 C / ss 0 C; in the
  25 mV/us ramp at ss 0 C about 1.07 V, because E rises while F4 starves. Result:
  review_mon_powerup ss_cold: DET at most 0.074 V and the limiter at most 0.26 nA while
  VOUT < 0.95 V, DET crossing half VOUT at 1.124 V. Scratch ramps on the first cut of
  the arming (same level detector, latched): ss 0 C at 10 and 5 mV/us, tt and ff 70 C at
  25 mV/us: DET at most 0.14 V, shunt at most 4.2 nA below 0.95 V. The loop after arming is the candidate's (review_mon_step tt, scratch deck:
  VOUT peaks 1.192 / 1.181 V, DET 1.52 / 0.27 us after the trip).
- **A latched arming left the operating point without a solution.** A first cut set an
  ARM/ARMB latch from the level and switched the detector branch off with ARM: with that
  loop the whole IP's operating point failed at ss_cold (gmin and source stepping, then
  the transient started from 0 V and stopped on the time step at 17.8 us; limiter_step).
  With the latch but no switch-off, limiter_step tt's operating point failed and ss_cold
  stopped on the time step at 2.4 us (PNP named). Fix: a level, not a latch (ARMB a
  current-starved inverter of H); the detector branch draws u once VOUT is up. Also
  found: with the arming devices listed before the wire loads, limiter_step tt's
  operating point failed; listed after the output stage (the order kept) it is
  found by source stepping at tt and ff_hot and by gmin stepping at ss_cold. The
  operating point of the whole IP with this monitor is fragile (the candidate too needed
  stepping at tt); a bench that starts from `.ic` can fail on it.
- **Idle current** (review E3; monitor_iq ff_hot 71.3 nA on the candidate). XMO's
  off-leakage into XMD set DET at 0.13 V and the shunt mirrored 4 nA: a u sink on DET
  (XBD) takes it (shunt 0.45 nA). The ready pull-up XEP 0.5/8 um instead of 0.5/2 um.
  The rest at ff 70 C (scratch split of VOUT's current): XSE 14.3 nA (its 3u comment
  notwithstanding, 5u), the clamp XCL 8.6 nA (it supplies M2's copy of F4 beyond I_p
  below the trip), INV1's pull-up 7.0 nA (XI1n at L 0.13 um draws about 10x its replica's
  current with 1 V on its drain, DIBL), the core and cells about 30 nA. Tried and not
  kept: INV1's NMOS stacked (ff 67.3 nA but review_mon_step tt peaks 1.245 V, DET 2.7 us
  late) or cascoded from CR (1u: 65.4 nA, 1.70 us; 2u: 72.6 nA, 0.43 / 0.23 us and peaks
  1.129 / 1.151 V, but the settled level 28 mV lower: a lead for the detection delay);
  a series limit on M2 (the trip fell 50 mV and the shunt conducted at 1.00 V, ff 134 nA).
  Result: monitor_iq 45.3 / 34.3 / 69.4 nA at tt / ss_cold / ff_hot (row 100 nA; the
  60 nA budget is still missed at ff_hot).
- Whole IP, final netlist: limiter_step (VIN 0.64 V, code 1000): ring 44.1 / 47.1 /
  41.2 mV at tt / ss_cold / ff_hot (at most 120 mV), mean VOUT 1.094 / 1.098 / 1.094 V.
- **Open: the trim search does not read this monitor.** `signoff sim ... trim --corner
  tt`: tools/trim.py refuses the part: the 27 C check at code 0100 settles at 1.046 V,
  69 mV below the search's 1.115 V. In the coarse search (its deck with probes) VOUT
  settles at 0.976 V at code 0000, but after the first code step it sits at 1.14 V at
  codes 0100 and 1000 (6 us dwells) and 1.16-1.18 / 1.25 V at 1100 / 1111, the shunt
  conducting (DET about 0.6 V); limiter_step settles at 1.094 V at code 1000. The same
  deck with the candidate's netlist gives the same means within 3 mV, so the arming
  does not cause it. Cause (scratch block deck, tt: monitor and limiter on 100 pF fed from
  1.60 V through 25 kohm, TRIM2 stepped at 60 us, code 0000 -> 0100): the switch pulls
  F3x's drain (136 um of follower) from A3 to GND, its gate-drain charge drops G3 by
  124 mV, and G3 recovers on nA currents: VOUT rises to 1.155 V 10 us after the step and
  comes back to its 1.045 V only 70-140 us later. A code step must settle within the
  search's 6 us dwell. Left to try: switched followers whose drains do not swing (held
  near their on-state level when off), or trim switched in the currents (as TRIM0 is,
  which settles within 5 mV in 1.5 us) rather than in follower widths. `... trim
  --corner ss_cold`: no value: the search chose code 0110, and the 27 C check's operating
  point failed (gmin and source stepping, then the transient operating point on the time
  step; the 0 C and 70 C checks ran), the fragile operating point above. ff_hot was not
  run (time).
- **Open: mismatch can put the clamp above INV1's threshold.** `signoff sim ...
  threshold --corner tt` (10 samples, the bench holding 0.90 V before its 2 mV/us ramp):
  8 samples trip at 1.023-1.172 V; in samples 7 and 9 DET is already above half VOUT at
  the hold (sample 7: Z2 on its clamp at 0.237 V while Y sits at 0.46 V: INV1's NMOS,
  0.5/0.13 um, conducts its 4u at the clamp level; the clamp's replicas are the same
  small devices). The 60 mV margin between clamp and working level is within the pair's
  mismatch; larger INV1 and replica devices, or a wider margin (slower), are left to try.
- **Open: the start-up at 0.64 V overshoots past the stress rating at ff_hot.** `signoff
  sim ... stress --corner ff_hot` (VIN 0.64 V, parallel, code 1111, from cold): VOUT peak
  1.408 V at 16 us, mean 1.239 V over 40-50 us (still falling), device_stress 1.52 V
  (xvp.xcore.x132, source to bulk; at most 1.5 V). VOUT rises about 120 mV/us; the
  monitor is armed from 0.70 V, but Z2 stays near its clamp (0.16 V) and the loop answers
  through the integrator alone: Y falls 0.16 V in 30 us, DET settles near 0.48 V and the
  shunt takes the 65 uA surplus only slowly. The candidate's netlist in a scratch copy of
  the same deck gives 1.408 V too (the arming does not cause it); with INV1's NMOS
  cascoded from CR (2u) 1.377 V. The leakage monitor met this row. `signoff sim ...
  stress_series --corner ff_hot` (series, the same start-up): device_stress_series
  1.438 V (met), but VOUT peaks at 1.432 V (aim at most 1.25 V), mean 1.225 V over the
  bench's settled window, VIN current 170 uA. A faster first answer
  to a large surplus (a proportional path that does not wait for Z2 to leave the clamp,
  or a shunt driven from Z2 directly) is left to try.
- Model bench (tools/model.py, not changed): it runs four ngspice at once (two block runs,
  the trip, the whole IP), over the three allowed here, so it was not run. Its trip deck
  alone in a scratch copy (tt, supply 0.25 V from the operating point, held 40 us, 2 mV/us
  to 1.30 V): DET below half VOUT at the hold, armed at 0.551 V, trip 1.114 V. The bench
  still reads a V_lim; the closed loop settles about 20 mV lower (limiter_step tt 1.094 V),
  so a V_lim read where the shunt starts (DET about 0.3 V) or from the settled level would
  describe this monitor better.

## Run S8: the whole sign-off run of this landing

`.ci/run` on a clean clone of commit 4851103 with an empty HOME (switched-body core, landed
driver and monitor, trim bench once a corner, model bench with the two-point switch drop):
69.8 minutes on 8 cores; the sign-off run's ngspice runs add up to 501.5 minutes (spec
467.9, faults 33.6; from each run's file times while up to 12 runs shared the cores): trim
122.9 (three instances, their checks side by side), model 57.6, stress_series 52.0,
function_window 50.0, startup 42.0, low_range 35.3, limiter_step 34.3, function_modes 33.1
(the longest single run), high_range 22.0, stress 18.0. Single runs over 20 minutes:
function_modes tt 33.1, low_range ff_hot 26.0, function_window ff_hot 25.6, function_window
tt 22.5, model ff_hot's whole-IP run 20.4. vp_pump_core SIGNOFF PASS. velvet_pump: spec
OPEN, 8 of 14 (every failure pending; device_stress_series and device_stress_modes met at
every corner where they run, 1.093-1.382 V and 1.359 V); faults FAIL:

- **The monitor fault was no longer caught.** monitor_feedforward_on_n1 (the 6 fF
  feed-forward on N1) had been caught by limiter_stability at tt and ff_hot (611 / 230 mV in
  run S3); with the switched-body core the patched copy's ring stayed within 120 mV at tt
  and ff_hot and its ss_cold run stopped on "timestep too small" at the VIN pin, which is
  no pass-to-fail. Cause: the stronger pump's larger surplus and the core's own changes
  moved the loop, not a weakened check. Fix: a fault that the row it names catches on this
  design, a slip of the same block: trim bit 3's switch gated by TRIM0 (a copied line),
  caught by monitor_iq at tt (112,636 nA) and ff_hot (534.8 nA) on a patched scratch copy
  (`signoff sim` and `signoff run --only =spec --items=monitor_iq`, which fails the row at
  every corner); the whole faults check with it was not run (a faults check alone reruns
  the clean spec first, about an hour).

## Clock generation for the bottom of the window (third design, not taken)

The driver of review E1 rebuilt so that every heavy edge is a falling capacitive kick
(netlist/candidates/vp_clkdrv_kick.spice header): the final PMOS gate G bootstrapped below GND by the
plate-M scheme of the second attempt (CB between K and M, M joined to G as the phase turns
on, K's fall kicks both); the final NMOS gate K pulled up at turn-off by MKP, a PMOS whose
gate H is bootstrapped below GND the same way by a small CH; H also gates MPC, the clamp of
G to VIN, so the final PMOS turns off as the final NMOS turns on. The non-overlap is a NOR
on the other phase itself (ON1 = NOR(OSCB, P2), ON2 = NOR(OSC, P1)); the turn-off is started
by the clock edge through NMOS only. From OSC's edge to the next phase's rise there are two
kicks and one VIN-level PMOS rise (the NOR's series pair), against nine gates and four PMOS
rises in the second attempt. Option (A) of the brief with the ring taps replaced by the
sensed NOR: a tap spacing gives a dead time that no device ratio guarantees over corner
and VIN. Option (B) (drivers fed from VOUT) does nothing for a start from cold. Ports are
unchanged (vp_osc: output buffer only). Scratch runs are the review_clkdrv deck (vp_osc,
this driver, the extracted core, VOUT held) with the trial netlists, under build/; bench
runs are `signoff sim review/review.toml review_clkdrv --corner C --at vdd=V` and `signoff
sim signoff/velvet_pump.toml BENCH --corner C`, extracted core, committed options.

- **OSC swung only 0 .. 0.17 V at 0.26 V ss_cold** (scratch, first cut): the oscillator's
  4 um output PMOS drove about 0.3 pF of the driver's gates. Fix: B2 12 um / 3 um; B1 kept
  at 1.5 um / 0.5 um (3 um / 1 um for B2's gate slowed the ring from 0.289 to 0.270 MHz
  there).
- **The turn-off kick failed: L1 topped at 0.19 V** (scratch, 0.26 V ss_cold): a 4 um L
  pull-up PMOS in the forward-biased well NWD lost against its own drain-to-well diode, so
  H1 went only to -0.05 V and K1 rose over 0.5 us. Fix: 12 um, CH 0.38 pF; H1 then -0.12 V.
- **P2 never rose at 0.26 V ss_cold** (scratch): P1's turn-off waited on OSCB's 0.5 us rise
  (a 12 um inverter into about 25 um2 of gates), so P2's window closed before its kick.
  Fix: MPC gated by H (not by ON), the G lifter and the G2-gated clamp removed (less load
  on OSC, OSCB and ON), OSCB's inverter 36 um: both phases 94-95 % of VIN.
- **Both phases locked low** (scratch, 0.30 V ss_cold): an ON1 pull-down gated by K1 (meant
  to make the turn-off regenerative) holds ON1 low while K1 is high, and K1 falls only once
  ON1 rises. Removed. L's pull-up gated by K instead of OFF (to unload OSC) recharged CH too
  late and P1 sat at 0.14 V: removed.
- **The rise measure read 1 us** (review_clkdrv, 0.30 V ss_cold): the other phase's edge
  kicks P1 up about 50 mV through the core, above 10 % of VIN, before P1's own rise. Fix in
  the bench: the rise from the last 10 % crossing before the first 90 % one.
- **Gate power over budget and high_range_pin over its row.** With the final stage 120 um /
  128 um, CB 28 um, CH 16 um, MKP 32 um (0.26 V ss_cold: 10-13 kohm), review_clkdrv tt 0.50 V
  gave 2.39 uW and `high_range --corner tt` 20.35 uW (row 20 uW), PCE 52.5 %, 10.64 uA. The
  gate power is nearly all CV^2 f of K, G, CB and CH. Fix: final 96 um / 96 um, CB 22 um,
  CH 13 um, MKP 24 um, MPC 8 um, the NOR's P-gated PMOS 36 um: 1.96 uW, at the cost of the
  0.26 V figures below.
- **A DC turn-off beside the kicks** (MKD, MGD: weak PMOS gated by L, so a missed kick can
  not leave a phase on): added after a whole-IP scratch sampled at 4 us, aliased with the
  2 us clock, seemed to show a phase stuck on; a finer run showed the clock running. Kept
  as a DC path; it was not shown to be needed.
- **E4's edge bound not met.** The kicked final stage falls in 0.6-1.0 ns at 0.50-0.64 V (the
  landed driver: 0.9-1.2 ns). Trial (scratch, not kept): 20 kohm rppd in MKP's source: fall
  28.5 ns at 0.64 V ff_hot (5.1 % of the period) and 120 ns at 0.26 V ss_cold, but P1 low
  rose to 15 mV; 10 kohm in both MKP's and MKN's sources cut the VIN pin to 0.504 V and G's
  kick to -0.10 V. The runs here finished at the committed options (reltol 1e-4, chgtol);
  reltol 1e-3 was not tried.
- **Open: the oscillator at 0.26 V ss_cold** stays 0.290 MHz (0.35 asked). Series-range
  switches 2 -> 6 um at L 0.13 um gave 0.289 MHz there (0.53 MHz at 0.30 V): they hardly
  conduct at 0.26 V. Not kept (untried at 0.64 V series).
- **Figures, this driver** (review_clkdrv, extracted core, committed options):

| corner, VIN | fclk MHz | P1 / P2 high (VIN pin) | ron P / N kohm | rise / fall ns (% period) | gate uW | G1 min V | stress V | NWD fb V |
|---|---|---|---|---|---|---|---|---|
| ss_cold 0.26 V | 0.290 | 0.244 / 0.246 (0.259) | 15.6 / 14.7 | 101 / 114 (2.9 / 3.3) | 0.10 | -0.148 | 0.41 | 0.23 |
| ss_cold 0.30 V | 0.487 | 0.289 / 0.289 (0.296) | 2.2 / 4.6 | 34 / 33 (1.7 / 1.6) | 0.20 | -0.167 | 0.47 | 0.25 |
| tt 0.50 V | 1.605 | 0.450 / 0.444 (0.453) | 0.18 / 0.12 | 36 / 0.99 (5.8 / 0.16) | 1.96 | -0.207 | 0.69 | 0.33 |
| ff_hot 0.64 V | 1.783 | 0.550 / 0.533 (0.550) | 0.13 / 0.06 | 58 / 0.64 (10.3 / 0.11) | 7.28 | -0.195 | 0.80 | 0.38 |

  Rises are to 90 % of the VIN pin's mean, which sags while the pump draws each phase's
  charge (landed driver: 293 ns at tt 0.50 V, 53 ns at ff_hot 0.64 V). Stress is the VIN
  pin's peak less the lowest kicked node (no driver node goes above the VIN pin). Against
  the second attempt at 0.26 V ss_cold: P1 rises (it did not), both phases above 90 %.
- **Whole IP with this driver** (extracted core): `low_range --corner ss_cold` 0.873 V at
  0.30 V, 0.5 uA, rising 1.9 mV/us (row 0.80 V; landed driver 0.526 V, second attempt
  0.673 V; 0.882 V with the larger first sizing). `high_range --corner tt` 10.69 uA, PCE
  53.9 %, 19.91 uW, 1.597 MHz, VIN-pin ripple 31.6 mV (landed: 10.68 uA, 55.8 %, 19.21 uW,
  28.4 mV). `high_range --corner ff_hot` 9.08 uA, PCE 41.4 %, 21.99 uW (the pin row's 20 uW missed
  there; the landed driver was not run at ff_hot here), 1.956 MHz. The ripple is over the
  30 mV budget at tt.
  `function_window --corner ss_cold` (0.26 V from cold) 7.8 mV: both phases swing (scratch
  with node probes: 0.256 V high from 20 us on) and S2's output climbs to 0.5 V in 60 us,
  but S3's output stays near 0 V: the core's chain beyond S2 takes no charge from cold at
  0.26 V (the core's, not the clock's). `startup --corner ss_cold`: no 0.70 V in 220 us;
  scratch with node probes (same deck): VOUT 0.361 V at 100 us, 0.532 V at 150 us, then flat
  at 0.533 V to 219 us, with DET equal to VOUT from 100 us on: the monitor asserts DET while
  its reference is not up at ss 0 C and the limiter clamps VOUT (vp_monitor / vp_limiter,
  review E3), not the clock.
- **Verdict.** Better than the landed driver at ss_cold: low_range 0.873 V against 0.526 V
  (row met), final devices 2.2 / 4.6 kohm at 0.30 V against 35 / 11 kohm, both phases above
  90 % at 0.26 V where the landed and second drivers left P1 at GND. Not yet the budgets at
  0.26 V (15.6 / 14.7 against 10 kohm, oscillator 0.290 against 0.35 MHz) nor E4's 10-20 ns
  edges. At tt slightly worse: PCE 53.9 against 55.8 %, input power 19.91 uW (0.09 uW under
  the row), gate power 1.96 uW against about 1.0 uW.
- **Run V1: the sign-off run with this driver, stopped part-way; not taken.** `signoff run
  signoff/velvet_pump.toml -j 6` on the tree of commit 5429e23 with this driver as
  vp_clkdrv and vp_osc's B2 as above (extracted core, committed options), stopped after
  about 35 minutes to free the cores; what had finished: low_range 0.873 / 1.095 / 1.063 V
  (ss_cold / tt / ff_hot); high_range iout 10.69 / 9.70 / 9.08 uA, PCE 53.9 / 60.1 /
  41.4 %, pin tt 19.91 uW, VIN-pin ripple 31.6 / 33.5 / 29.8 mV (tt / ss_cold / ff_hot);
  startup 36.7 us tt, 16.2 us ff_hot, none at ss_cold (the monitor's DET, above);
  startup_low_stretch (0.22 V) none at tt and ss_cold; function_window 1.112 / 0.0078 /
  1.142 V; limiter_step 26.4 / 53.5 / 34.9 mV; trim tt 31.0 mV; model ff_hot 3.75 %; monitor_iq unchanged
  (no driver in that bench). Three regressions against run S8 decided it: (1) trim at
  ff_hot gave no figure: its 0 C check run stopped at 1.58 us with "timestep too small"
  at the VIN pin (ff, 0 C, 0.64 V from the settled start), where the landed driver's
  checks ran (39.8 mV); (2) the model bench at ss_cold stopped in its 1.10 V block run's
  operating point ("timestep too small", VIN pin), so the row has no figure there; (3)
  model_agreement at tt fell from 4.76 % to 7.33 %: the stronger clock lifts the Dickson
  term at 1 uA above the limiter, so the model gives V_lim, 1.1747 V (the monitor alone,
  DET at half VOUT on a 2 mV/us ramp), while the whole IP settles at 1.0945 V, where the
  leakage monitor's shunt already sinks the pump's small surplus with DET well below half
  VOUT: the model's hard clamp at the DET crossing does not describe a soft limiter. Not
  fixed: the driver's falls bounded without losing P1's low level (E4), and a limiter term
  in the model that follows the shunt's current against VOUT. stress, stress_series and
  function_modes did not finish in V1. The product keeps the landed driver; this one is
  netlist/candidates/vp_clkdrv_kick.spice. The revised review_clkdrv deck used for the
  figures above (rise timed from the last 10 % crossing, the kicked nodes' minima) probes
  the candidate's internal nodes and was not taken into benches/ with it.

## Run S9: the whole sign-off run of this landing

`.ci/run` on a clean clone of commit 01dd930 with an empty HOME (the circuits of run S8; the
monitor fault on the pending list): 71.3 minutes on 8 cores, exit 0; the sign-off run's
ngspice runs add up to 490.1 minutes (trim 129.4, model 60.7, function_window 52.6,
stress_series 50.9, startup 41.8, low_range 35.3, limiter_step 34.9, function_modes 32.7,
high_range 22.7, stress 17.8, the faults' reruns 10.6). vp_pump_core SIGNOFF PASS;
velvet_pump SIGNOFF OPEN: spec 8 of 14 with every failure pending, faults 1 of 2 with the
monitor fault pending. Every figure equals run S8's (the same netlists and seeds).

- **The faults check failed on the last landing's CI** (the project's CI of commit 4c6b1d7,
  78.2 minutes): "spec:monitor_iq fails without the fault too, so it can catch nothing". The
  replacement monitor fault had been shown on a patched copy only, and monitor_iq fails at
  ss_cold on the clean tree (the leakage monitor, 471.5 nA), so the faults check cannot
  tell a catch there. Fix: the fault is a pending row until its row passes at every corner
  (the ratio monitor met it, but is not taken).
- **The stretch row startup_low_stretch has a figure at ff_hot** (162.0 us at 0.22 V); the
  README of run S8 said "no start-up from 0.22 V at any corner", read from the row's
  summary ("2 of 3 runs gave no value") rather than from the run folders. Mended in the
  README and datasheet.


## Run S10: the whole sign-off run of this landing

`.ci/run` on a clean clone of commit 0cd3127 with an empty HOME (run S9's circuits; the
pump core's GDS identical, one stage alone added to the core's configuration): 80.8 minutes
on 8 cores, exit 0; the process tree of .ci/run used 458.5 CPU-minutes (user and system time
of every process under it, sampled every 2 s; S9's 490.1 minutes was a sum of run
wall-times, an upper bound, so the two are not comparable). vp_pump_core SIGNOFF PASS (lvs
and drc 2 of 2: the core and vp_stage alone); velvet_pump SIGNOFF OPEN: spec 8 of 14 with
every failure pending, faults 1 of 2 with the monitor fault pending. Every row's figure
equals run S9's (the same netlists and seeds).

