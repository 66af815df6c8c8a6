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
