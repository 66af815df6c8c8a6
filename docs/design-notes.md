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
- **Open: the committed netlists still carry their wire loads** (52 `cparasitic` in the
  core, its stages and the range switches), so `signoff run signoff/vp_pump_core.toml`
  with the layout key set fails lvs on them; the layout key stays empty until the
  netlists drop them.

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
