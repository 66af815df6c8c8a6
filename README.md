# velvet-pump

velvet-pump is a cold-start charge pump IP for a batteryless sensor-tag chip on IHP SG13G2.
It takes the 0.26-0.64 V output of an RF rectifier and lifts it to a rail bounded at
1.10 V that charges the tag's storage capacitor, from 0 to 70 C, with the harvested input
as its only supply. A pin selects the range: series (four stages in one chain) for
0.26-0.40 V, parallel (the same stages as two chains of two) for 0.40-0.64 V.

The pump is a dual-branch cross-coupled charge pump with dynamic gate biasing: in each
stage the transfer PMOS has separate NMOS and PMOS gate-control switches to a lower and an
upper tap, and an NMOS secondary switch in series with it (the NMOS-PMOS dual switch), so
one auxiliary stage pumped from VOUT gives the chain ends their upper tap. Every NMOS
switch of the chain sits in its own isolated p-well with its body switched to the lower of
its source and drain (dynamic body bias). A current-starved ring oscillator and a
non-overlapping inverter driver make the clock from VIN; a current-comparison monitor with
a 4-bit trim drives a stacked shunt limiter on VOUT.

```
 VIN ─┬─[Cdec]─GND                                       VOUT ──┬── 100 pF + load
      │                                                   ▲     │
   vp_osc ──OSC──> vp_clkdrv ──P1,P2──> vp_pump_core ─────┘  vp_monitor ──DET──> vp_limiter
  (starving                             4 stages + aux       (TRIM3..0,         (shunt,
   follows VIN                          range switches        VOUT-referred)     VOUT to GND)
   and RANGE)                                ▲
 RANGE ──> vp_levelshift ──SER_H,PAR_H,──────┘
 (VIN-level) (VOUT domain, break-before-make, held in series until VOUT is good)
```

| pin | meaning |
|---|---|
| VIN | rectifier output, 0.26-0.64 V (every bench: an open-circuit source behind 1 kohm) |
| VOUT | rail bounded at 1.10 V after trim once settled; a cold start at 0.64 V or a VIN step overshoots past 1.25 V (datasheet). Every bench: 100 pF plus the stated load; start-up is specified with no load |
| GND | ground |
| RANGE | static, VIN-referred: 0 = series (0.26-0.40 V), VIN = parallel (0.40-0.64 V) |
| TRIM3..TRIM0 | static, VOUT-referred threshold code (TRIM3 the MSB), not monotonic in the code (bit 0 weighs about as much as bit 1: datasheet); 1000 = design centre and an untrimmed part's code |

## Results

<!-- results:start -->
| row | figure | where | value | limit | margin | netlist | status |
|---|---|---|---|---|---|---|---|
| low_range_vout | low_range.vout_v | tt vdd=0.3 | 1.119 V | >= 0.8 V | +0.319 | schematic | met |
| low_range_vout | low_range.vout_v | ss_cold vdd=0.3 | 0.5257 V | >= 0.8 V | -0.274 | schematic | missed |
| low_range_vout | low_range.vout_v | ff_hot vdd=0.3 | 1.043 V | >= 0.8 V | +0.243 | schematic | met |
| high_range_iout | high_range.iout_ua | tt vdd=0.5 | 10.68 uA | >= 5.0 uA | +5.68 | schematic | met |
| high_range_iout | high_range.iout_ua | ss_cold vdd=0.5 | 9.709 uA | >= 5.0 uA | +4.71 | schematic | met |
| high_range_iout | high_range.iout_ua | ff_hot vdd=0.5 | 8.982 uA | >= 5.0 uA | +3.98 | schematic | met |
| high_range_pce | high_range.pce_pct | tt vdd=0.5 | 55.78 % | >= 20.0 % | +35.8 | schematic | met |
| high_range_pce | high_range.pce_pct | ss_cold vdd=0.5 | 62.09 % | >= 20.0 % | +42.1 | schematic | met |
| high_range_pce | high_range.pce_pct | ff_hot vdd=0.5 | 42.94 % | >= 20.0 % | +22.9 | schematic | met |
| high_range_pin | high_range.pin_uw | tt vdd=0.5 | 19.21 uW | <= 20.0 uW | +0.789 | schematic | met |
| startup_time | startup.t070_us | | not measured | <= 200.0 us | | | open |
| trimmed_vout | trim.err_mv | | not measured | <= 60.0 mV | | | open |
| monitor_iq | monitor_iq.iq_na | tt temp=70 | 4.429 nA | <= 100.0 nA | +95.6 | schematic | met |
| monitor_iq | monitor_iq.iq_na | ss_cold temp=70 | 471.5 nA | <= 100.0 nA | -371 | schematic | missed |
| monitor_iq | monitor_iq.iq_na | ff_hot temp=70 | 15.91 nA | <= 100.0 nA | +84.1 | schematic | met |
| model_agreement | model.err_pct | tt vdd=0.3 | 4.764 % | <= 5.0 % | +0.236 | schematic | met |
| model_agreement | model.err_pct | ss_cold vdd=0.3 | 8.895e+05 % | <= 5.0 % | -8.89e+05 | schematic | missed |
| model_agreement | model.err_pct | ff_hot vdd=0.3 | 2.054 % | <= 5.0 % | +2.95 | schematic | met |
| threshold_spread (stretch) | threshold.trip_v | tt, sigma of 10 samples | 0.01491 V | reported V |  | schematic | reported |
| function_window | function_window.vout_v | tt | 1.112 V | >= 0.7 V | +0.412 | schematic | met |
| function_window | function_window.vout_v | ss_cold | 0.0002003 V | >= 0.7 V | -0.7 | schematic | missed |
| function_window | function_window.vout_v | ff_hot | 1.142 V | >= 0.7 V | +0.442 | schematic | met |
| function_modes | function_modes.vout_min_v | tt | 1.084 V | >= 0.8 V | +0.284 | schematic | met |
| limiter_stability | limiter_step.ring_pp_mv | tt vdd=0.64 | 27.67 mV | <= 120.0 mV | +92.3 | schematic | met |
| limiter_stability | limiter_step.ring_pp_mv | ss_cold vdd=0.64 | 27.82 mV | <= 120.0 mV | +92.2 | schematic | met |
| limiter_stability | limiter_step.ring_pp_mv | ff_hot vdd=0.64 | 37.37 mV | <= 120.0 mV | +82.6 | schematic | met |
| high_range_pce_stretch (stretch) | high_range.pce_pct | tt vdd=0.5 | 55.78 % | >= 35.0 % | +20.8 | schematic | met |
| startup_low_stretch (stretch) | startup.t070_us | | not measured | <= 200.0 us | | | open |
| device_stress | stress.vstress_v | tt vdd=0.64 | 1.396 V | <= 1.5 V | +0.104 | schematic | met |
| device_stress | stress.vstress_v | ss_cold vdd=0.64 | 1.183 V | <= 1.5 V | +0.317 | schematic | met |
| device_stress | stress.vstress_v | ff_hot vdd=0.64 | 1.441 V | <= 1.5 V | +0.059 | schematic | met |
| device_stress_series | stress_series.vstress_v | tt vdd=0.64 | 1.257 V | <= 1.5 V | +0.243 | schematic | met |
| device_stress_series | stress_series.vstress_v | ss_cold vdd=0.64 | 1.093 V | <= 1.5 V | +0.407 | schematic | met |
| device_stress_series | stress_series.vstress_v | ff_hot vdd=0.64 | 1.382 V | <= 1.5 V | +0.118 | schematic | met |
| device_stress_modes | function_modes.vstress_v | tt | 1.359 V | <= 1.5 V | +0.141 | schematic | met |

Made by `tools/results_table.py` from run S10: .ci/run on a clean clone of commit 0cd3127 with an empty HOME, 2026-12-24, extracted core. The netlist column is signoff's word
for what was simulated: 'schematic' where every block simulated was a schematic, otherwise the
drawn blocks' extracted netlists with the other blocks' schematics. No figure here is from the model.
<!-- results:end -->

signoff's values.csv writes 'schematic' for these runs, yet each simulated the drawn core's
extracted netlist (its run folders' cells.spice hold vp_pump_core as Magic extracted it)
with the other blocks' schematics. Rows with no figure, from run S10's run folders:
startup_time at ss_cold (VOUT never reaches 0.70 V in 220 us; tt 55.6 us, ff_hot 19.6 us
meet), trimmed_vout at ss_cold (tools/trim.py refuses the part: the 27 C check settles
321.5 mV from the search's mean; tt 31.8 mV and ff_hot 39.8 mV meet, worst of 0 / 27 /
70 C), and the stretch row startup_low_stretch (0.22 V: 162.0 us at ff_hot, no start-up at
tt and ss_cold).

Run S10 took 80.8 minutes for the whole .ci/run on 8 cores (exit 0); its process tree used
458.5 CPU-minutes (user and system time of every process under .ci/run, sampled every 2 s:
the sign-off run of the IP, the core's configuration beside it and the tests). Both are over
the 30-minute and 240-CPU-minute aims (pending: ci_time). The commits after 0cd3127 change
comments, this README, the datasheet, the design notes, the review table and the review
bench review_mon_codes (not run by CI; same figures); .ci/run was not run again on them. vp_pump_core: SIGNOFF PASS (DRC and LVS of the core and of one stage
alone, the core's row on its extracted netlist, the layout fault caught). velvet_pump:
SIGNOFF OPEN: every failing row is on the pending list; the faults check caught
osc_rref_short, and the monitor fault stays open because its row, monitor_iq, fails at
ss_cold on the clean tree (pending). Only SIGNOFF PASS is signed off; the IP's run ends
SIGNOFF OPEN at best while signoff/pending holds the ss_cold rows. Two designs for those
rows were built and run and are not in the product (a clock driver whose heavy edges are
capacitive kicks, and the ratio monitor tried as the product's monitor;
docs/design-notes.md).

![the pump core's layout](docs/plots/vp_pump_core.png)

The pump core drawn by `layout/vp_pump_core.py` (515 um x 258 um, 132,648 um2): the four
stages and their cap_cmim pump capacitors in a row, each NMOS switch in its own isolated
p-well, the range switches and the aux stage below them. The datasheet is
`docs/datasheet.md`, the design review's figures `docs/review.md`, the history of each
design failure `docs/design-notes.md`.

## Use

Two commands on a fresh machine, from the repository's root:

- `make sim`: the main job at the typical corner: the whole IP from cold at 0.30 V in
  series, then 0.50 V in parallel, then 0.64 V (bench `function_modes`), and its plot
  in `docs/plots/function_modes_tt.png`.
- `make test`: the tests of the product code (`tools/pce.py`, `tools/trim.py`,
  `tools/stress.py`, `tools/model.py`) and of the behavioural model in Icarus
  (`make model-test` runs those two alone), then the GDS (`make gds`: the pump core, and one
  stage alone at vp_stage's default sizes) and the whole sign-off
  run: the drawn core alone (`signoff/vp_pump_core.toml`: DRC, LVS, its row on the
  extracted netlist, the planted layout fault; DRC and LVS of the one stage) on 2 workers beside the IP on 8
  (`signoff/velvet_pump.toml`, the core extracted, the two planted circuit faults). The
  IP's run streams; the core's output follows once both are done, and the last two lines
  are the two verdicts, the IP's last. This is what CI runs (`.ci/run`); its time on a
  clean clone is under Results.

`make sweeps` makes the datasheet's records too long for CI (tools/sweeps.py: transistor
points through `signoff sim`, dense curves from the model in Icarus, the plots
docs/plots/sweep_*.png); its results are in `docs/datasheet.md`.
`make layout` draws the pump core (`layout/vp_pump_core.py`, KLayout with the kit's
PCells) into `build/gds/vp_pump_core.gds` and its picture `docs/plots/vp_pump_core.png`.
`make review` runs the design review's own benches (`review/review.toml`); their figures
are in `docs/review.md`. `review/crossings.toml` adds the crossing corners for one-off
runs outside CI.

### Tools the project needs

- **signoff**, the project's sign-off command (`signoff help`). `make test` runs
  `signoff run signoff/vp_pump_core.toml` and `signoff run signoff/velvet_pump.toml`.
  Each run's last line is its verdict (`make test` repeats both at its end): only
  **SIGNOFF PASS** is signed off. SIGNOFF OPEN (exit 0) means that everything that failed
  is on the pending list, `signoff/pending`, which CI prints; SIGNOFF FAIL fails CI.
- ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2` (PSP models as OSDI),
  Python 3 with pytest (and matplotlib for `make sim`'s plot), GNU make, KLayout with
  the kit's PCells (`make layout`), Magic and netgen (signoff's LVS and extraction), and
  Icarus Verilog 12 or later (`iverilog -g2012`, the model; `.ci/run` installs it where it
  is missing).

## Repository

| path | what |
|---|---|
| `netlist/` | one hand-written SPICE subcircuit a file: `velvet_pump` (top), `vp_osc`, `vp_clkdrv`, `vp_levelshift`, `vp_pump_core` (with `vp_stage`, `vp_rangesw`), `vp_monitor`, `vp_limiter`; `candidates/` holds two blocks not in the product (a ratio monitor, a clock driver whose heavy edges are capacitive kicks), each the starting point of its next attempt |
| `benches/` | plain ngspice decks, one per bench of the sign-off configuration, and their shared fixtures |
| `tools/` | product code: `sweeps.py` and `sweep_plots.py` (`make sweeps`), `pce.py` (PCE from a transient), `trim.py` (the production trim procedure), `stress.py` (largest terminal-pair voltage of every device), `model.py` (the model bench: parameters from the core's netlist and block runs, the model in Icarus, the whole IP beside it), `waveform.py`, `plot_modes.py` |
| `model/` | `velvet_pump.sv`: the real-valued SystemVerilog model (Dickson form with a switch drop, the 1 kohm source, the limiter bound), read from a `name = value` parameter file |
| `layout/` | `vp_pump_core.py`: the KLayout script that draws the pump core |
| `signoff/` | `velvet_pump.toml` (cells, benches, the project's own rows), `vp_pump_core.toml` (the drawn core alone), the two `*.limits.toml` (equal copies of the locked limits), `pending` (open items) |
| `review/` | `review.toml` (the design review's benches), `crossings.toml` (corners outside the specification's three) |
| `tests/` | pytest for the product code; `cases/` holds the inputs the project wrote; `faults/` the planted faults (deliberate test bugs as patches, listed with what catches each in `tests/faults/README.md`) |
| `docs/` | `design-notes.md` (each design failure: cause, fix), `review.md` (each review finding: its test or run), `plots/` |

Bench conventions: the outside world is modelled as the specification defines it: an
ideal open-circuit source behind exactly 1 kohm on VIN, an ideal 100 pF on VOUT, and the
stated load as a current sink that stops at 0 V (`benches/load.spice`). Everything inside
the IP is kit devices: sg13_lv MOS, cap_cmim, rppd, the p+/n-well diode, and `cparasitic`
wire loads (none in the drawn core, whose extracted netlist is simulated). Static pins are
strapped through 10 kohm. Rows that ask for a settled figure (low_range, limiter_step, the
trim script) start from a settled state near the rail (`benches/settled.spice`), never
from a start-up; rows about a start-up start with every node at 0 V.
