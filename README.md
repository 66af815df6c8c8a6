# velvet-pump

velvet-pump is a cold-start charge pump IP for a batteryless sensor-tag chip on IHP SG13G2.
It takes the 0.26-0.64 V output of an RF rectifier and lifts it to a rail bounded at
1.10 V that charges the tag's storage capacitor, from 0 to 70 C, with the harvested input
as its only supply. A pin selects the range: series (four stages in one chain) for
0.26-0.40 V, parallel (the same stages as two chains of two) for 0.40-0.64 V.

The pump is a dual-branch cross-coupled charge pump with dynamic gate biasing: in each
stage the transfer PMOS has separate NMOS and PMOS gate-control switches to a lower and an
upper tap, and an NMOS secondary switch in series with it (the NMOS-PMOS dual switch), so
one auxiliary stage pumped from VOUT gives the chain ends their upper tap. A
current-starved ring oscillator and a non-overlapping inverter driver make the clock from
VIN; a current-comparison monitor with a 4-bit trim drives a stacked shunt limiter on VOUT.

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
| VOUT | bounded rail, 1.10 V after trim (every bench: 100 pF plus the stated load) |
| GND | ground |
| RANGE | static, VIN-referred: 0 = series (0.26-0.40 V), VIN = parallel (0.40-0.64 V) |
| TRIM3..TRIM0 | static, VOUT-referred threshold code (TRIM3 the MSB); 1000 = design centre and an untrimmed part's code |

## Results

<!-- results:start -->
<!-- results:end -->

## Use

Two commands on a fresh machine, from the repository's root:

- `make sim`: the main job at the typical corner: the whole IP from cold at 0.30 V in
  series, then 0.50 V in parallel, then 0.64 V (bench `function_modes`), and its plot
  in `docs/plots/function_modes_tt.png`.
- `make test`: the tests of the product code (`tools/pce.py`, `tools/trim.py`,
  `tools/stress.py`), then the whole sign-off run on 8 workers. This is what CI runs
  (`.ci/run`).

### Tools the project needs

- **signoff**, the project's sign-off command (`signoff help`). `make test` runs
  `signoff run signoff/velvet_pump.toml`. Its last line is the verdict: only
  **SIGNOFF PASS** is signed off. SIGNOFF OPEN (exit 0) means that everything that failed
  is on the pending list, `signoff/pending`, which CI prints; SIGNOFF FAIL fails CI.
- ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2` (PSP models as OSDI),
  Python 3 with pytest (and matplotlib for `make sim`'s plot), GNU make.

## Repository

| path | what |
|---|---|
| `netlist/` | one hand-written SPICE subcircuit a file: `velvet_pump` (top), `vp_osc`, `vp_clkdrv`, `vp_levelshift`, `vp_pump_core` (with `vp_stage`, `vp_rangesw`), `vp_monitor`, `vp_limiter` |
| `benches/` | plain ngspice decks, one per bench of the sign-off configuration, and their shared fixtures |
| `tools/` | product code: `pce.py` (PCE from a transient), `trim.py` (the production trim procedure), `stress.py` (largest terminal-pair voltage of every device), `waveform.py`, `plot_modes.py` |
| `signoff/` | `velvet_pump.toml` (cells, benches, the project's own rows), `velvet_pump.limits.toml` (equal copy of the locked limits), `pending` (open items) |
| `tests/` | pytest for the product code; `cases/` holds the inputs the project wrote |
| `docs/` | `design-notes.md` (each design failure: cause, fix), `review.md` (each review finding: its test or run), `plots/` |

Bench conventions: the outside world is modelled as the specification defines it: an
ideal open-circuit source behind exactly 1 kohm on VIN, an ideal 100 pF on VOUT, and the
stated load as a current sink that stops at 0 V (`benches/load.spice`). Everything inside
the IP is kit devices: sg13_lv MOS, cap_cmim, rppd, the p+/n-well diode, and `cparasitic`
wire loads. Static pins are strapped through 10 kohm.
