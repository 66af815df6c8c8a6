# Review table

Each finding of the plan's design review (O1-O5, L1-L5, B1-B5, C1-C2, held on the plan
before any circuit existed), the case of the second review of the plan (R2-1) each
finding of the review of the first circuit (D1-D10) and of the corners and the drawn core
(E1-E7), with the test or run that answers it
and its figure. Where a figure comes from the drawn core's extracted netlist it says
"extracted"; every other figure is from the transistor schematics (with estimated wire
loads where the block is not drawn). Only row O5 holds figures of the model, each named.

Runs named here:
- **run S2**: the whole `signoff run signoff/velvet_pump.toml -j 8` of 2026-12-22 on the
  first circuit (schematic).
- **run S3**: `.ci/run` on a clean clone of this landing, 2026-12-23 (the README's results
  table): the IP with the drawn core extracted, every other block schematic.
- **run V1**: `signoff run signoff/velvet_pump.toml -j 6` of 2026-12-24 on commit 5429e23
  with the kicked driver candidate (netlist/candidates/vp_clkdrv_kick.spice) in vp_clkdrv's
  place, stopped after about 35 minutes (docs/design-notes.md, "Clock generation for the
  bottom of the window").
- **run S10**: `.ci/run` on a clean clone of commit 0cd3127, 2026-12-24 (the README's
  results table): the circuits of run S9, every row's figure equal to S9's.
- **run W5**: `tools/sweeps.py runs start_0p26_load0p2 start_0p26_load0p5` of 2026-12-24
  (bench startup_load of sweeps/sweeps.toml at tt, 0.26 V, extracted core; the circuits of
  run S9).
- **sim BENCH C**: `signoff sim signoff/velvet_pump.toml BENCH --corner C`; **core C**:
  `signoff sim signoff/vp_pump_core.toml core --corner C`.
- **review BENCH C V**: `signoff sim review/review.toml BENCH --corner C --at vdd=V`
  (`make review` runs the typical ones; review_mon_codes, the monitor alone, has no V);
  these decks print device currents or trips by their schematic names and are not rows.
- **block run**: a plain ngspice deck of one block at one corner, not committed (its set-up
  is in docs/design-notes.md).

"Open" means the finding's failing case is still seen or its test is not run yet; each open
item whose row fails is in `signoff/pending`.

| finding | test or run | figure | status |
|---|---|---|---|
| O1 body effect on the secondary NMOS in S3/S4 | review review_core_series ss_cold 0.30 (the core alone, ideal-edge clocks through 2 kohm, 0.5 MHz, 0.5 uA, 200 us from 0.85 V, schematic core) with the per-stage drop; low_range at ss_cold (run S3) | secondary NMOS at L = 1 um, 30/40/60/80 um in S1-S4 (body on GND, sized for it; the isolated NMOS is used for MNo, MNc and the aux NMOS, see D1): VOUT 0.862 V still rising (0.587 V and falling with the first circuit's core), drops 10 / 37 / 92 / 107 / 166 mV for S1-S4 and the output switch (budget 50 mV: S3, S4 and the output miss); at the 0.35 MHz clock floor 0.763 V and falling; whole IP at ss_cold: see D1, D2 | open (pending: low_range_vout) |
| O2 S3's lower taps in parallel mode | review review_chains (review/chains.py: the high_range condition, tt, 0.50 V, VOUT held at 1.00 V, a 0 V source in each chain's output in a copy of the schematic core; 4 fixed-seed mismatch samples, averages over 50-60 us) | chain 1 (through Sc) 6.08-6.18 uA, chain 2 (through MNo) 7.03-7.24 uA; split (chain 1 - chain 2) / sum -6.6 to -8.0 % (sigma 0.56 %), delivered 10.86-11.08 uA (schematic core, this round's blocks, before the MOS decoupling of C2). The earlier 1.0 % from PSP [ids] probes (first circuit) was not the terminal current. The split is set by the design, not by mismatch; core_parallel_iout (the core alone) 9.81 / 9.76 / 6.43 uA extracted at tt / ss_cold / ff_hot | answered: within the 20 % limit in every sample |
| O3 tap selects on the aux line turning off | review review_parallel tt 0.50; review review_coldstart tt 0.30 (parallel tap selects on the aux line, off in series, first 20 us); review_coldstart tt 0.30 rerun on the switched-body core (schematic) | series selects off in parallel: S2 upper tap 0.05 nA, S3 lower tap 0.18 nA, Sa 1.40 nA (first circuit); parallel selects at cold start, AUXR also rectified off X3 and the selects' wells on AUXR (schematic core of this round): 44.8 nA mean (limit 50 nA), 221 nA peak (98 nA mean, 362 nA peak before); switched-body core: 130.4 nA mean, 478 nA peak (cause not looked into) | open: mean and peak (pending: review_O3_aux_select_peak) |
| O4 range switches at rest in series at cold start | review review_coldstart (tt, 0.30 V, 1-20 us); startup at every corner (run S2) | Sb 0.37 nA mean (6.6 nA peak), Sc 0.07 nA mean (2.0 nA peak); startup t070 75.7 us tt, 21.2 us ff_hot, never at ss_cold | answered at tt; ss_cold start-up open (pending: startup_time) |
| O5 model against a different circuit | sim model tt / ss_cold / ff_hot at 0.30 V, 1 uA (model with parameters from the extracted core's netlist and block runs at the corner, against the whole IP with the extracted core, 50-60 us from the settled start) | the model has the 1 kohm drop and the limiter bound and prints which set VOUT: the Dickson term at all three corners (V_lim 1.175 / 1.270 / 1.144 V above it). Model 0.8245 / 0.4085 / 0.9084 V against the transistors' 0.8221 / 0.3309 / 0.9123 V: err 0.29 / 23.4 / 0.43 % (limit 5 %); at ss_cold the transistors' VOUT is still falling (7.9 mV/us) and the pump is current-limited, which the constant switch drop does not describe (docs/design-notes.md) | met at tt and ff_hot; ss_cold open (pending: model_agreement) |
| L1 monitor current at low codes | monitor_iq at codes 1000 and 1111 at every corner, 70 C (run S3); threshold at 70 C per corner: review review_mon_trip | run S3: see the README (the row now runs, D8); sim monitor_iq ss_cold: 471 nA at code 1000 (leakage monitor); the code 1000 trip lies below 1.00 V at ss (high_range ss_cold shunts the holding source); the ratio monitor's trip at 70 C, 1.104-1.152 V over corners, was not kept (D3) | open (pending: monitor_iq, high_range_iout) |
| L2 detector crossover current | monitor_iq split into monitor and shunt (sim monitor_iq ff_hot) | code 1000: monitor 15.7 nA, shunt 0.21 nA; code 1111: monitor 12.8 nA, shunt 0.21 nA (the monitor is a current comparison: its divider and inverters share one supply pin; they are not split further) | answered at ff_hot 70 C |
| L3 aux top node over the device rating | project rows device_stress (0.64 V parallel start-up from cold, code 1111, whole run), device_stress_series (the same with RANGE at series), device_stress_modes (the whole function_modes run), every corner where the row runs (run S3), `tools/stress.py` over every sg13_lv device and terminal pair | see the README's table (run S3); before the extracted core: stress tt 1.429 V, ff_hot 1.508 V (S4's secondary, gate to body; schematic core of this round, sim stress); in the first circuit's transients 1.921 V (level shifter xdsp1/2), 1.717 V on the aux line, 5.76 V in function_modes (level shifter, D6); level shifter revised (held-on chains, design notes): sim stress tt 1.469 V (core x245, S1's gate-control NMOS, drain to body; the level shifter's worst 1.243 V = VOUT's peak), sim stress ss_cold 1.295 V (core x1, gate to body; VOUT only 0.686 V, series throughout: the monitor, D3), sim stress ff_hot 1.530 V (core x1, drain to body; VOUT peak 1.304 V; the level shifter's worst 1.304 V), sim stress_series tt 1.399 V (core x1; level shifter 1.225 V), sim stress_series ff_hot 1.562 V (core x121, S3's gate-control NMOS, source to body; VOUT peak 1.377 V), sim function_modes tt 1.594 V (core x67, S3's gate-control node xs3_gb at 155.08 us, the range change, with VOUT at 1.316 V after the 0.50 V step; the level shifter's worst 1.345 V, VOUT peaking at 1.329 V), all extracted core; run S4 (clean-clone .ci/run, extracted core): device_stress 1.463 / 1.290 / 1.499 V at tt / ss_cold / ff_hot (met), device_stress_series 1.394 / 1.267 / 1.557 V (ff_hot missed), device_stress_modes 1.568 V at tt (core x1, S4's secondary NMOS, drain to body; missed) | open (pending: device_stress_series at ff_hot, device_stress_modes) |
| L4 range change without break-before-make; RANGE before VOUT exists | review review_change (tt, 0.50 V, RANGE 0 -> 1 at 40 us); review review_range1 (tt, 0.30 V, RANGE strapped to VIN from cold); function_modes (run S2) | peak Sa current 90.9 uA during the change against 90.2 uA in series operation before it (no overlap current), VOUT 1.081 V lowest during the change; with RANGE strapped to 1 VOUT reaches 0.70 V at 75.7 us (75.7 us with RANGE at 0); function_modes: VOUT at or above 1.093 V from the 0.50 V step through both range changes, lowest 0.79991 V only at the first ripple trough after VOUT first reaches 0.80 V in series (docs/design-notes.md) | answered at tt |
| L5 capacitor plan against the parallel mode | per-chain currents of O2 | 6.81 and 6.88 uA | answered at tt |
| B1 margin on 5 uA at 0.50 V | high_range at every corner with the clock printed (run S2) | tt 12.3 uA at 1.62 MHz; ff_hot 12.7 uA at 2.07 MHz; ss_cold -78.3 uA at 1.02 MHz (the limiter shunts the holding source: L1) | open at ss_cold (pending: high_range_iout, high_range_pce) |
| B2 clock at 0.26 V ss_cold | review review_clkdrv ss_cold 0.26 (clock loaded by the driver and core); oscillator block runs (design notes); function_window ss_cold (run S3) | 0.29 MHz at 0.26 V ss_cold (budget 0.35 MHz), 0.50 MHz at 0.30 V ss_cold; attempts in the design notes (series switches at L 0.2-0.5 um reach 0.34-0.44 MHz but stall the ring at 0.64 V in series) | open (pending: function_window) |
| B3 trimmed window | trim at three temperatures per corner (run S2) | codes chosen at 27 C: tt 0100, ff_hot 0100, ss_cold 1110; worst error tt 31.6 / 40.2 / 60.9 mV at 0 / 27 / 70 C, ff_hot 33.6 / 33.9 / 23.2 mV, ss_cold 369 / 30.1 / 40.6 mV (VOUT 0.750 V at 0 C); spread before trim (search mean at code 1000, 27 C): 1.128 V tt, 1.150 V ff_hot, 0.762 V ss_cold; step about 13.7 mV a code at tt (1.004 V at 0000 to 1.210 V at 1111) | open (pending: trimmed_vout) |
| B4 trim bench run time | trim script tests (`tests/test_trim.py`: known-answer code pattern, nearest code both ways, window error both ways, failed simulation and missing input fail); trim bench run time | two transients an instance (140 us search, 120 us check); one instance took 17-20 minutes on one thread in run S2 (the search 10-11 minutes), nine instances in parallel; this landing: one bench a corner (the lock's trimmed_vout), coarse then fine (8 codes in two search runs) and three checks side by side; tests/test_trim.py adds the three checks, the worst of three in both orders, a failed and a missing check run; sim trim tt 14.0 and ff_hot 14.4 minutes wall | answered |
| B5 long-L shunt leakage | monitor_iq's shunt share (sim monitor_iq ff_hot, 70 C) | shunt 0.21 nA at both codes (limit 30 nA) | answered at ff_hot 70 C |
| C1 clock driver strength at the bottom of the window | review review_clkdrv (vp_osc + vp_clkdrv on the pump core, VOUT held) at ss_cold 0.26 / 0.30, tt 0.30 / 0.50, ss_cold 0.50, ff_hot 0.64 | final PMOS / NMOS of P1: ss_cold 0.30 V 35 / 11 kohm (budget 10 kohm), edges 125 / 108 ns (6.3 / 5.4 % of the period, budget 5 %); ss_cold 0.26 V P1 does not rise; ss_cold 0.50 V 0.28 / 0.39 kohm (budget 2 kohm); tt 0.30 V 3.2 / 1.8 kohm | open at 0.26-0.30 V ss_cold (boosted drive: D2) |
| C2 the 1 kohm source and the clock edges | high_range prints the VIN-pin ripple | with PMOS accumulation capacitors under the four MIM plates (4 x 15,000 um2, netlist/velvet_pump.spice): 25.3 / 24.5 / 25.8 mV pp at tt / ss_cold / ff_hot (sim high_range, extracted core); 54.5 mV tt and 48.7 mV ss_cold with the MIM plates alone, 30.9 mV tt with 4 x 10,000 um2 (design notes) (budget 30 mV pp); run S4: 25.3 / 24.2 / 25.8 mV pp at tt / ss_cold / ff_hot | answered |
| D1 chain-end switches without gate drive at ss 0 C | review review_core_series ss_cold 0.30 (see O1), before the driver change; then low_range, startup, function_window at ss_cold (run S3) | MNo and MNc 80 um x 1 um in isolated p-wells on VIN (an isolated 5 um x 1 um device passed DRC and LVS alone first; the drawn core matches in LVS with them), the aux NMOS likewise: core alone 0.862 V at 0.5 MHz, 0.763 V at 0.35 MHz; 2 VIN of gate drive not reached: five attempts recorded (design notes), each broke parallel mode or put 2.5 V across devices at 0.64 V | open (pending: low_range_vout, startup_time, function_window) |
| D2 clock driver at 0.26-0.30 V ss 0 C | review review_clkdrv (see C1); oscillator frequency (see B2) | the driver's well pull-down 1 -> 16 um made both phases swing at 0.30 V ss_cold (P1 0.262 / 0.007 V; P1 never rose before); at 0.26 V P1 still does not rise; boosted gate drive: four attempts, none starts by itself (design notes) | open |
| D3 the monitor's reference is a leakage | threshold, monitor_iq, trim at every corner (run S3); review review_mon_trip C 1.0 at 0 / 27 / 70 C; review review_ls_good | a ratio monitor (PNP core, Vt ln 4 across rhigh, tap string, trip 1.128 / 1.121 / 1.115 V at tt 0 / 27 / 70 C, 1.126 / 1.117 / 1.104 V ss_cold, 1.135 / 1.133 / 1.152 V ff_hot; monitor_iq 31.8 / 24.3 / 47.7 nA) was built and not kept: it stopped sim high_range tt on its PNP at the first microsecond with the extracted core, and settles in about 300 us from cold (high_range ss_cold -77 uA with it); the ratio VOUT-good detector (trip 0.756 / 0.725 / 0.710 V ss_cold / tt / ff_hot) stopped a whole-IP run the same way. The landed monitor is the first circuit's. The level shifter's VOUT-good detector is now MOS-only on a kit resistor (beta multiplier on 20 Mohm rhigh, two-PMOS stack at Ib/2; review review_ls_good, schematic): trip 0.745 / 0.721 / 0.705 V at tt 0 / 27 / 70 C, 0.885 V ss_cold, 0.595 V ff_hot (0.816 V ss 70 C, 0.581 V ff 0 C, review/crossings.toml); the reference starts within 10 us of VOUT reaching 0.40 V at ss_cold; level shifter idle from VOUT at 1.00 V 10.5 / 4.3 / 45.8 nA at tt / ss_cold / ff_hot (the first circuit's detector, same deck: GD high already at 0.40 V, 129 / 19.5 / 520 nA); sim high_range tt runs through with it (10.71 uA, 56.9 %); run S4: high_range at ss_cold 8.74 uA, PCE 60.2 % (met, -77 uA in run S3 with the first circuit's level shifter: the sink was not the monitor's shunt alone, not analysed further); trimmed_vout ss_cold 437-450 mV, monitor_iq ss_cold 471.5 nA (missed) | open (pending: high_range_iout, high_range_pce, trimmed_vout, monitor_iq; the detector's process spread 0.58-0.89 V and the level shifter's 45.8 nA at ff_hot) |
| D4 the temperature junction is a vertical PNP | trimmed_vout at 0 / 27 / 70 C (run S3) | the ratio monitor used the kit's pnpMPA whole (collector on the substrate) and drifted +7 / -6 mV (tt 0 / 70 C against 27 C); not kept (D3): the landed monitor still has the shorted-PMOS junction | open (pending: trimmed_vout) |
| D5 the trim search reads VOUT before the loop settles | tools/trim.py: settled start, agreement of the 27 C check with the search within 10 mV or the script fails (tests/test_trim.py, test_check_agreement_both_signs); trim at every corner (run S3) | sim trim tt 27 C from the settled state: code 0110, check 1.0957 V against the search's 1.0993 V (3.6 mV), err 12.6 mV; but every code step drops VOUT 100-150 mV and overshoots up to 1.33 V (the leakage monitor's loop), so the step means still drift 5-10 mV/us at 6 us a step (design notes); run S5's logs: the settled start's operating point failed in trim ff_hot (VOUT began at 0.709 V, not 1.00 V) and in trim ss_cold's 0 C check (0.002 V), and ngspice's transient operating point started those runs away from the held state; a scratch survey of 42 starts (design notes) found no simulator option that holds every one; this landing (run S8): tt code 0101, search 1.0954 V, 27 C check 1.0927 V (2.7 mV), ff_hot code 0100, 1.118 / 1.1215 V (3.5 mV); ss_cold refused by the script (the check 321.5 mV from the search, the leakage monitor) | open: the loop (D3); the settled start (pending: settled_start_op) |
| D6 overshoot and stress only in steady state | device_stress over the whole 0.64 V start-ups (stress, stress_series) and device_stress_modes over the whole function_modes run, every node resampled every 10 ns (run S3); Sa and S3's lower-tap select off level from max(S2 out, VOUT) (review review_change tt 0.50, schematic core) | Sa's and the select's off level now follow the rail; review_change: Sa peak 83.0 uA during the change against 83.0 uA in series before it (no overlap), VOUT >= 1.073 V; VOUT peak after the 0.30 -> 0.50 V step 1.302 V (sim function_modes tt, first circuit's blocks, limit 1.25 V); stress figures: see L3; the level shifter's inner nodes no longer leave the rails (sim function_modes tt: SER_H up at 155.08 us, PAR_H at 155.67 us, 0.59 us apart; VOUT 1.329 V peak after the step); the overshoot's cause (scratch block deck: monitor and limiter on 100 pF, a 5 or 20 uA source for the pump, design notes): DET rises 2.3-2.5 us after VOUT passes the trip, set by the sensing stack's nA nodes; a 4x or 8x comparison node left the peaks within 20 mV | open (pending: device_stress_modes, now in the core; the step's overshoot is the limiter's) |
| D7 function_modes measured a ripple trough | the locked window from the first VIN step (150 us), function_modes at tt (run S3) | sim function_modes tt (first circuit's blocks): VOUT first 0.80 V at 137.1 us, lowest from 150 us 0.835 V, met; run S3: see the README | answered |
| D8 monitor_iq could not run | monitor_iq at every corner (run S3) | the row runs; sim monitor_iq ss_cold (leakage monitor): 471 nA at code 1000, 1.29 nA at 1111 | open at ss_cold (pending: monitor_iq; D3) |
| D9 cold start with RANGE still 0 at 0.64 V | stress_series (0.64 V from cold, RANGE at GND through 10 kohm, code 1111, prints VOUT's peak and the VIN-pin current) at every corner (run S3); review review_cold064 ff_hot 0.64; oscillator wells | the oscillator's wells moved from RANGE to a VIN-limited node: forward bias 0.28 V (tt) and 0.20 V (ff_hot) at a 0.64 V series cold start, the driver's 0.38 / 0.36 V (scratch whole-IP runs, design notes); first circuit's sim stress tt: VOUT peak 1.222 V, 162 uA peak and 127 uA settled from VIN in series at 0.64 V; run S3: see the README | open: stress (pending: device_stress_series); the substrate current of the forward-biased wells (pnpMPA) is not estimated yet |
| D10 the whole sign-off run takes 50 minutes | the README's clean-clone time (run S3) | settled starts (trim 11 instead of 17-20 minutes an instance at tt; low_range 80 us, limiter_step 80 us instead of 200 and 160 us), startup ends at 220 us; the drawn core's extracted netlist costs about 1.5x per whole-IP run (low_range tt 7.3 minutes); run S4: 76.6 minutes for the whole clean-clone .ci/run (the IP's spec runs 66 minutes, its two circuit faults 10 minutes, the core's configuration beside it); trying to drop chgtol (about 1.5x) failed on the VIN-pin time step (design notes); this round (scratch decks and signoff sim, design notes, "Sign-off run time: where the time goes"): 60 of 68 s of a whole-IP run in evaluating the PSP model, KLU 8 % faster, reltol 5e-4 or 1e-3 and the drawn core's fingers merged (1.3-1.6x) each stopped runs on the VIN-pin time step (2 of 28 with the merged core), a deck that reruns itself is failed by signoff on the first error; none taken; run S5: 88.2 minutes and run S6 104.4 minutes, each with `make sweeps` running on two workers beside it (for 99 minutes in S6), every figure as run S4's; run S7 (commit 9a4d9dd) alone on the machine: 102.2 minutes, the same figures; run S8 (this landing's clean-clone .ci/run): 69.8 minutes, the trim bench once a corner (its three checks side by side: 14.0 / 14.4 minutes wall at tt / ff_hot in sim trim), the model bench's runs side by side, the sign-off run's runs 501.5 minutes in all | open (pending: ci_time) |
| R2-1 tap-select drivers over 1.5 V, no row fails | the project row device_stress (above), at code 1111 and every corner, PMOS included; the tap drivers' low side is on VIN and their input devices are cascoded | see L3: the worst pair is not on a tap driver but the output NMOS MNo's gate to body | open (pending: device_stress) |
| E1 every pull-up of the driver a PMOS driven 0..VIN | review_clkdrv (vp_osc + vp_clkdrv on the extracted core, VOUT held) at ss_cold 0.26 / 0.30, tt 0.50, ff_hot 0.64 for two boosted drivers built this round (docs/design-notes.md: "Clock driver with boosted gates", "Clock driver: bootstrapped final gates"); sim low_range ss_cold and high_range tt with the second; a third design (every heavy edge a capacitive kick, netlist/candidates/vp_clkdrv_kick.spice): review_clkdrv at the four points and sign-off run V1 (part-way) | OSC-pumped doubler rail: no swing at 0.30 V and 0.26 V ss_cold (VPP 0.18 / 0.16 V), tt 0.50 V final PMOS 0.80 kohm, gate 2.18 uW, high_range tt 7.63 uA / 43.7 %; bootstrapped gate: G1 -0.18 V at 0.30 V ss_cold, final PMOS 5.5 kohm / NMOS 12.9 kohm (budget 10), P1 no rise at 0.26 V, low_range ss_cold 0.673 V (landed driver on the same core 0.526 V), high_range tt 10.52 uA / 53.1 % / 19.90 uW (landed 10.68 / 55.8 / 19.21); neither taken; kicked driver: both phases above 90 % of VIN at 0.26 V ss_cold (0.244 / 0.246 V, pin 0.259 V), final devices 15.6 / 14.7 kohm at 0.26 V and 2.2 / 4.6 kohm at 0.30 V, oscillator 0.290 MHz at 0.26 V; low_range ss_cold 0.873 V (met), high_range tt 10.69 uA / 53.9 % / 19.91 uW, startup tt 36.7 us; in V1 a 0 C trim check at ff_hot and the model's ss_cold block run stopped on "timestep too small" at the VIN pin and model_agreement tt fell to 7.33 %: not taken | open (pending: clkdrv_boosted_final_stage, low_range_vout, startup_time, function_window) |
| E2 the pump's NMOS switches with VIN of drive and 0.3-1 V of source-body bias | review_core_series (core alone, ideal-edge clocks through 2 kohm, 0.35 MHz, 0.5 uA) at ss_cold 0.30 / 0.26 V and tt 0.30 V; core at every corner (signoff/vp_pump_core.toml, extracted); sim stress_series ff_hot, stress ff_hot, function_modes tt | secondaries, MNo, MNc and the aux NMOS in isolated p-wells with the body switched to the lower of source and drain, S3's BX on VIN: ss_cold 0.30 V 1.106 V schematic, 1.089 V extracted (0.763 V before), stage drops 5.7 / 7.7 / 12.5 / 13.4 / 22.7 mV (extracted, budget 60 mV); ss_cold 0.26 V 0.657 V, output stage 268 mV (S4's transfer PMOS); core_parallel_iout 10.52 / 11.74 / 6.72 uA tt / ss_cold / ff_hot (6.66 uA landed at ff_hot), SIGNOFF PASS with DRC, LVS and the layout fault; no p-well junction forward by more than about 0.1 V (ss_cold 0.26 V scratch run; ff_hot not measured); the p-well's junction to nBuLay is not in Magic's extraction, so it is not in alpha | answered at 0.30 V; open at 0.26 V (pending: core_chain_end_0p26) |
| E3 the monitor compares pA currents at ss | review_mon_trip (monitor + limiter alone, codes 0000 / 1000 / 1111, 0 / 27 / 70 C) at tt, ss_cold, ff_hot; monitor_iq at every corner; review_mon_powerup ss_cold, all on a ratio monitor built this round (docs/design-notes.md: "Ratio monitor on a self-biased reference"); the ratio monitor with a power-up arming tried as vp_monitor: monitor_iq, limiter_step, trim, stress, threshold (docs/design-notes.md: "Ratio monitor tried in the product") | beta multiplier of about 3 nA on a 20 Mohm rhigh, trip = pnpMPA Vbe + four PMOS delta-Vgs cells: code 1000 1.102 / 1.097 / 1.100 V tt, 1.117 / 1.110 / 1.109 V ss_cold, 1.073 / 1.071 / 1.082 V ff_hot (0 / 27 / 70 C), 13.1-13.3 mV a code, monitor_iq at most 49.5 nA; its loop limit-cycles (E5), so it is not taken: the landed leakage monitor stays; as the product's monitor: monitor_iq 45.3 / 34.3 / 69.4 nA and limiter_step 44.1 / 47.1 / 41.2 mV (tt / ss_cold / ff_hot, met), review_mon_powerup ss_cold DET at most 0.074 V below 0.95 V; trim refused at tt (a trim bit upsets the chain for 70-140 us against a 6 us dwell), no figure at ss_cold, device_stress ff_hot 1.52 V, 2 of 10 threshold samples without a trip: not taken | open (pending: monitor_ratio_loop, trimmed_vout, monitor_iq) |
| E4 the sign-off run's cost set by the driver's sub-ns edges | review_clkdrv tt 0.50 / ff_hot 0.64 with `method=gear reltol=1e-3`, no chgtol; sim high_range tt with those options; bisection on scratch copies (docs/design-notes.md) | the boosted driver's bounded falls (11-18 ns) still stop at 1.6-2.3 us ("timestep too small", vinp); 1,050 / 1,144 time points a microsecond with the committed options (about 1,100 before); the stop follows regenerative events anywhere in the IP (the level shifter's latch at 0.77 us), not the phase edges; the trim bench once a corner (coarse then fine, 8 codes, checks side by side: 14.4 minutes at ff_hot) and the model bench's runs side by side | open (pending: sim_options_reltol, ci_time) |
| E5 a slow detector lets VOUT overshoot | review_mon_step (monitor + limiter on 100 pF, 5 and 20 uA surplus) tt; sim limiter_step tt with the ratio monitor; sim stress_series ff_hot and function_modes tt with the switched-body core and the landed monitor; review_mon_step tt, stress and stress_series ff_hot with the armed ratio monitor as vp_monitor | ratio monitor with two inverters on the shunt: DET 3.9 / 1.9 us after the trip, VOUT peak 1.248 / 1.351 V, 313 / 280 mV pp cycles, limiter_step tt 251 mV (limit 120 mV); with a proportional-integral stage (5 / 20 uA, review_mon_step): DET 1.35 / 0.24 us tt, 0.81 / 0.12 us ff_hot, VOUT peak 1.190 / 1.179 V tt, 1.132 / 1.189 V ss_cold, 1.145 / 1.154 V ff_hot, settled ripple at most 1.4 mV, limiter_step tt 41.3 mV, but the shunt on during the ss 0 C power-up (not taken); with the landed monitor and the switched-body core: stress_series ff_hot 1.382 V (1.557 V before), VOUT peak 1.383 V; function_modes tt stress 1.359 V (1.568 V before), VOUT peak 1.358 V; armed ratio monitor: DET 1.52 / 0.27 us after the trip (tt), VOUT peak 1.408 V at the 0.64 V parallel start-up (ff_hot, stress 1.52 V) and 1.432 V in series | stress answered by the switched bodies with the landed monitor; the overshoot open (pending: monitor_ratio_loop) |
| E6 the model compared at the point it was fitted at | the model bench (tools/model.py): V_sw = V_sw0 + R_sw I through two block runs held at 0.70 and 1.10 V, the whole IP at 1 uA from 1.00 V; tests/test_model.py (the line from two points in both orders, refused close points); sign-off run V1 with the kicked driver candidate | sim model tt (switched-body core): fit points 1.739 uA / 121.8 mV and 1.063 uA / 42.9 mV, V_sw0 -81 mV, R_sw 117 kohm; model 1.142 V against 1.090 V (still rising 1.0 mV/us), 4.76 %; ss_cold: the pump delivers nothing (block currents -0.007 / -0.32 uA); with the kicked driver (V1) the Dickson term at 1 uA lies above the limiter, and the model's hard clamp at the trip (1.1747 V, DET at half VOUT) misses the whole IP's 1.0945 V by 7.33 %: the leakage monitor's shunt sinks the small surplus well below that crossing | answered at tt with the landed driver; the limiter term open (pending: model_agreement, model_sweep_params, clkdrv_boosted_final_stage) |
| E7 PCE lost from schematic to extracted | review_pce_split tt 0.50 (benches/review_pce_split.sp: each block's supply and each phase through meters, the high_range condition) on the landed core | iout 10.20 uA, iin 40.40 uA (3.96x, ideal 3x), core VIN pin 10.30 uA, phases 28.0 uA against 2 iout = 20.4 uA (7.6 uA of stray and reverse charge), driver gates and crowbar 0.95 uA, oscillator 0.74 uA, level shifter and monitor 0.01 uA, PCE 55.1 %, 1.59 MHz; the switched-body core: high_range tt 55.8 % | the split answered; the loss not won back (pending: pce_layout_loss) |
| vp_stage drawn alone unlike its schematic | lvs:vp_stage (signoff/vp_pump_core.toml, `--only drc,lvs`) | secondary NMOS drawn 40 um x 1 um, 8 fingers, against 20 um x 0.5 um, 4; now drawn at the defaults: LVS match, DRC clean, core GDS unchanged | answered |
| datasheet beyond the circuit | function_modes tt (S9); review review_mon_codes tt / ss_cold / ff_hot; startup_load tt 0.26 V (W5) | VOUT peak 1.358 V; TRIM steps -7.6 to +39.7 mV (tt); 0.5 uA from cold: no start | datasheet corrected; trim order open (pending trim_code_order) |

R2-1 held for the plan: as planned, nothing bounded the voltage across a tap-select PMOS
or its driver, and ngspice reports no over-voltage by itself. The project's row
`device_stress` (signoff/velvet_pump.toml) now fails any whole-circuit run at VIN 0.64 V
and code 1111 in which any two terminals of any sg13_lv device, NMOS or PMOS, are more
than 1.5 V apart.


## Crossings

`review/crossings.toml` adds the corners ss 70 C at 0.26 V (ss_hot), ff 0 C and ff 70 C at
0.26 V (ff_cold_low, ff_hot_low), ss 0 C at 0.64 V (ss_cold_high), and tt with res/cap/hbt
at wcs and at bcs. `review/crossings.sh` ran each block's shortest bench there once, outside
CI, two runs at a time (`signoff sim review/crossings.toml BENCH --corner C`; figures from
the runs' logs under build/crossings/, extracted core; every column but the level shifter's
made before the level shifter's revision and the MOS decoupling):

- clock: review_clkdrv (oscillator and driver on the core, at the corner's VIN; P1's
  final PMOS on-resistance, budget 10 kohm at 0.26-0.30 V);
- core: core (the core alone, 0.50 V, parallel, VOUT held at 1.00 V; core_parallel_iout's
  bench, limit 5 uA);
- monitor: threshold (trip at code 1000 before trim, 10 fixed-seed samples);
- limiter: limiter_step at 0.64 V (limiter_stability, limit 120 mV);
- level shifter: review_ls_good (VOUT-good trip).

| corner | clock | core | monitor trip | limiter ring | level shifter |
|---|---|---|---|---|---|
| ss_hot (ss, 70 C, 0.26 V) | 1.12 MHz, P1 swing 91 %, final PMOS 20.6 kohm; P1's edges not found (the bench's edge measures failed) | 10.71 uA | 1.033-1.098 V | 18.5 mV, VOUT 1.010 V | 0.816 V, idle 7.5 nA |
| ff_cold_low (ff, 0 C, 0.26 V) | 1.89 MHz, 99 %, 5.75 kohm | 7.35 uA | 1.171-1.213 V | run stopped at 1.36 us ("timestep too small", node vinp, with chgtol) | 0.581 V, idle 20.6 nA |
| ff_hot_low (ff, 70 C, 0.26 V) | 5.11 MHz, 98 %, 1.99 kohm; driver 14.3 uA | 6.43 uA | 1.134-1.179 V | 37.2 mV, VOUT 1.142 V | 0.595 V, idle 45.8 nA |
| ss_cold_high (ss, 0 C, 0.64 V) | 1.34 MHz, 0.12 kohm | 9.81 uA | no trip: DET already high at the ramp's 1.00 V start (the leakage monitor trips below 1.00 V at ss 0 C, D3) | 58.8 mV, VOUT 1.072 V | 0.885 V, idle 4.3 nA |
| tt_wcs (tt, res/cap wcs, 0.50 V) | 1.46 MHz, 0.20 kohm | 10.40 uA | 1.163-1.209 V | 26.5 mV, VOUT 1.112 V | 0.709 V, idle 9.6 nA |
| tt_bcs (tt, res/cap bcs, 0.50 V) | 1.77 MHz, 0.20 kohm | 9.03 uA | 1.161-1.205 V | 24.2 mV, VOUT 1.112 V | 0.738 V, idle 12.1 nA |

What the crossings show, and where it stands:
- The clock at 0.26 V slow and hot is D2's case at 70 C (final PMOS 20.6 kohm against
  10 kohm): not mended, listed (pending: review_crossing_ss_hot_clock).
- The oscillator at 0.26 V fast and hot runs at 5.11 MHz (the 5 MHz budget is stated at
  0.64 V ff_hot, where it holds); the driver then draws 14.3 uA. Listed with the clock.
- The monitor at ss 0 C and 0.64 V trips below 1.00 V: D3, the spec corner ss_cold's case
  (pending rows on the monitor).
- limiter_step at ff 0 C stopped on the simulator's time step at the VIN pin (the failure
  of the design notes' bisection, here with chgtol): no figure (pending:
  review_crossing_ff_cold_sim).
- review_ls_good: the landed level shifter's detector (MOS only, on a kit rhigh resistor)
  trips at every crossing (rerun after its revision; the first circuit's leakage detector
  gave no trip in this bench at any corner, tt included); its idle current is 45.8 nA at
  ff 70 C (pending: review_ls_idle_ff_hot) and the trip spreads 0.58-0.89 V over process
  (pending: review_ls_trip_spread).
- Core and limiter hold their rows at every crossing where they ran.
