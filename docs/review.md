# Review table

Each finding of the plan's design review (O1-O5, L1-L5, B1-B5, C1-C2, held on the plan
before any circuit existed) and each case of the second review of the plan (R2-1), with
the test or run that answers it and its figure. Every figure here is from the transistor
schematics with estimated wire loads (kit `cparasitic`): nothing is from an extracted
layout yet (the pump core is not drawn yet) and nothing from the model (not built yet).

Runs named here:
- **run S2**: the whole `signoff run signoff/velvet_pump.toml -j 8` of 2026-12-22 that
  made the README's results table (`[spice]` with `chgtol=1e-15`).
- **sim BENCH C**: `signoff sim signoff/velvet_pump.toml BENCH --corner C`, same netlists.
- **review BENCH**: `signoff sim review/review.toml BENCH --corner tt --at vdd=V`
  (`make review`); these decks (`benches/review_*.sp`) print device currents by their
  schematic names and are not rows.
- **block run**: a plain ngspice deck of one block at one corner, not committed (its set-up
  is in docs/design-notes.md).

"Open" means the finding's failing case is still seen or its test is not run yet; each open
item whose row fails is in `signoff/pending`.

| finding | test or run | figure | status |
|---|---|---|---|
| O1 body effect on the secondary NMOS in S3/S4 | low_range at ss_cold (run S2); per-stage switch drop at ss_cold 0.30 V: not run yet | low_range ss_cold: VOUT 0.05 mV at 200 us; the clock driver does not swing at 0.30 V ss 0 C (clock 0.53 MHz at the oscillator), so the stage drops cannot be told apart yet. Isolated NMOS not tried yet (no one-device extraction run) | open (pending: low_range_vout) |
| O2 S3's lower taps in parallel mode | review review_parallel (tt, 0.50 V, VOUT held at 1.00 V, average over 50-60 us) | chain 1 (through Sc) 6.81 uA, chain 2 (through MNo) 6.88 uA: 1.0 % apart (limit 20 %); delivered 12.2 uA | answered at tt; other corners not run |
| O3 tap selects on the aux line turning off | review review_parallel (series tap selects, off in parallel); review review_coldstart (parallel tap selects on the aux line, off in series, tt 0.30 V, first 20 us) | series selects off in parallel: S2 upper tap 0.05 nA, S3 lower tap 0.18 nA, Sa 1.40 nA; parallel selects in series at cold start: 98 nA mean, 362 nA peak (limit 50 nA) | open: the aux-line selects leak 98 nA at cold start |
| O4 range switches at rest in series at cold start | review review_coldstart (tt, 0.30 V, 1-20 us); startup at every corner (run S2) | Sb 0.37 nA mean (6.6 nA peak), Sc 0.07 nA mean (2.0 nA peak); startup t070 75.7 us tt, 21.2 us ff_hot, never at ss_cold | answered at tt; ss_cold start-up open (pending: startup_time) |
| O5 model against a different circuit | model bench at three corners | not built yet | not yet (pending: model_agreement, model) |
| L1 monitor current at low codes | monitor_iq at codes 1000 and 1111 (sim monitor_iq ff_hot, 70 C); threshold at 70 C per corner: not run yet | ff_hot 70 C: 15.9 nA at code 1000, 13.0 nA at code 1111 (limit 100 nA); tt and ss_cold at 70 C not run by `signoff run` (the row is refused, see pending); the code 1000 trip lies below 1.00 V at ss_cold: high_range ss_cold (run S2) has the shunt sinking 78 uA from the 1.00 V holding source | open: code 1000 trips below 1.05 V at ss |
| L2 detector crossover current | monitor_iq split into monitor and shunt (sim monitor_iq ff_hot) | code 1000: monitor 15.7 nA, shunt 0.21 nA; code 1111: monitor 12.8 nA, shunt 0.21 nA (the monitor is a current comparison: its divider and inverters share one supply pin; they are not split further) | answered at ff_hot 70 C |
| L3 aux top node over the device rating | project row device_stress: stress bench, VIN 0.64 V, parallel, code 1111, 0.2 uA, every corner (run S2), `tools/stress.py` over every sg13_lv device and terminal pair | largest terminal pair 1.691 V at tt (VOUT 1.180 V), 1.737 V at ff_hot (VOUT 1.266 V), 1.294 V at ss_cold (VOUT 0.750 V), each between gate and body of the output NMOS MNo (xnob), whose gate swings on the aux line; rating 1.5 V | open (pending: device_stress) |
| L4 range change without break-before-make; RANGE before VOUT exists | review review_change (tt, 0.50 V, RANGE 0 -> 1 at 40 us); review review_range1 (tt, 0.30 V, RANGE strapped to VIN from cold); function_modes (run S2) | peak Sa current 90.9 uA during the change against 90.2 uA in series operation before it (no overlap current), VOUT 1.081 V lowest during the change; with RANGE strapped to 1 VOUT reaches 0.70 V at 75.7 us (75.7 us with RANGE at 0); function_modes: VOUT at or above 1.093 V from the 0.50 V step through both range changes, lowest 0.79991 V only at the first ripple trough after VOUT first reaches 0.80 V in series (docs/design-notes.md) | answered at tt |
| L5 capacitor plan against the parallel mode | per-chain currents of O2 | 6.81 and 6.88 uA | answered at tt |
| B1 margin on 5 uA at 0.50 V | high_range at every corner with the clock printed (run S2) | tt 12.3 uA at 1.62 MHz; ff_hot 12.7 uA at 2.07 MHz; ss_cold -78.3 uA at 1.02 MHz (the limiter shunts the holding source: L1) | open at ss_cold (pending: high_range_iout, high_range_pce) |
| B2 clock at 0.26 V ss_cold | function_window prints the clock (run S2) | ss_cold: no clock edge counted in the last 20 us (fclk not measured), VOUT 0.17 mV | open (pending: function_window) |
| B3 trimmed window | trim at three temperatures per corner (run S2) | codes chosen at 27 C: tt 0100, ff_hot 0100, ss_cold 1110; worst error tt 31.6 / 40.2 / 60.9 mV at 0 / 27 / 70 C, ff_hot 33.6 / 33.9 / 23.2 mV, ss_cold 369 / 30.1 / 40.6 mV (VOUT 0.750 V at 0 C); spread before trim (search mean at code 1000, 27 C): 1.128 V tt, 1.150 V ff_hot, 0.762 V ss_cold; step about 13.7 mV a code at tt (1.004 V at 0000 to 1.210 V at 1111) | open (pending: trimmed_vout) |
| B4 trim bench run time | trim script tests (`tests/test_trim.py`: known-answer code pattern, nearest code both ways, window error both ways, failed simulation and missing input fail); trim bench run time | two transients an instance (140 us search, 120 us check); one instance took 17-20 minutes on one thread in run S2 (the search 10-11 minutes), nine instances in parallel | answered |
| B5 long-L shunt leakage | monitor_iq's shunt share (sim monitor_iq ff_hot, 70 C) | shunt 0.21 nA at both codes (limit 30 nA) | answered at ff_hot 70 C |
| C1 clock driver strength at the bottom of the window | clkdrv block run printing its on-resistance at ss_cold: not run yet | estimate from a DC run of the lv PMOS: about 4 nA/um at 0.26 V ss 0 C with forward body bias, so the 160 um final PMOS is about 75 kohm against 10 kohm | open: boosted drive not built |
| C2 the 1 kohm source and the clock edges | high_range prints the VIN-pin ripple (run S2) | 54.9 mV pp tt, 64.7 mV ff_hot, 44.0 mV ss_cold (budget 30 mV pp) with 100 pF of cap_cmim decoupling | open: over budget; PCE 64.0 % at tt still meets its row |
| R2-1 tap-select drivers over 1.5 V, no row fails | the project row device_stress (above), at code 1111 and every corner, PMOS included; the tap drivers' low side is on VIN and their input devices are cascoded | see L3: the worst pair is not on a tap driver but the output NMOS MNo's gate to body | open (pending: device_stress) |

R2-1 held for the plan: as planned, nothing bounded the voltage across a tap-select PMOS
or its driver, and ngspice reports no over-voltage by itself. The project's row
`device_stress` (signoff/velvet_pump.toml) now fails any whole-circuit run at VIN 0.64 V
and code 1111 in which any two terminals of any sg13_lv device, NMOS or PMOS, are more
than 1.5 V apart.
