# velvet-pump datasheet

Cold-start charge pump IP, IHP SG13G2 (sg13_lv MOS, cap_cmim, rppd). It lifts the 0.26-0.64 V
output of an RF rectifier to a rail bounded at 1.10 V that charges a batteryless sensor tag's
storage capacitor, with the harvested input as its only supply, from 0 to 70 C.

Every figure below names the run that made it and its source: **extracted** (the drawn pump
core's extracted netlist, every other block's schematic), **schematic** (all blocks from
their schematics) or **model** (the real-valued SystemVerilog model, `model/velvet_pump.sv`).
Where a row is missed, the figure is printed as it is; what is open and why is in
`signoff/pending`.

## Function

- Two ranges on one set of stages, chosen by the RANGE pin: **series** (one chain of four
  stages, ideal no-load gain 5 VIN) for 0.26-0.40 V, **parallel** (two chains of two stages
  sharing the load, ideal no-load gain 3 VIN) for 0.40-0.64 V.
- Each stage is a dual-branch cross-coupled stage with dynamic gate biasing: the transfer
  PMOS has separate NMOS and PMOS gate-control switches to a lower and an upper tap, and an
  NMOS secondary switch in series (the NMOS-PMOS dual switch), so one auxiliary stage pumped
  from VOUT serves the chain ends ("Design of Ultra Low Voltage, High Efficiency CMOS Radio
  Frequency Energy Harvesting System", chapter 3).
- The clock is made from VIN: a current-starved ring oscillator whose starving follows VIN
  and RANGE, and a non-overlapping two-phase inverter driver (ibid., chapter 4).
- VOUT is bounded by a current-comparison monitor with a 4-bit trimmed threshold driving a
  stacked shunt NMOS limiter (ibid., chapter 5).
- A level shifter lifts RANGE into the VOUT domain with break-before-make range drives and
  holds the core in series until VOUT is good (about 0.75 V).

```
 VIN ─┬─[Cdec: 4 x cap_cmim + MOS under the plates]─GND        VOUT ──┬── storage C + load
      │                                                         ▲     │
   vp_osc ──OSC──> vp_clkdrv ──P1,P2──> vp_pump_core ───────────┘  vp_monitor ──DET──> vp_limiter
  (starving                             4 stages + aux             (TRIM3..0,         (shunt,
   follows VIN                          range switches              VOUT-referred)     VOUT to GND)
   and RANGE)                                ▲
 RANGE ──> vp_levelshift ──SER_H,PAR_H───────┘
 (VIN-level) (VOUT domain, break-before-make, held in series until VOUT is good)
```

## Pins

| pin | direction | level | rule |
|---|---|---|---|
| VIN | supply in | 0.26-0.64 V | the rectifier's output; specified with a 1 kohm source resistance. The IP decouples it itself (4 x 25 pF cap_cmim plus about 160-195 pF of MOS under the plates). |
| VOUT | supply out | 0 at cold start; 1.10 V trimmed, once settled; a cold start at 0.64 V or a step in VIN overshoots past 1.25 V (1.358 V at tt after the 0.30 to 0.50 V step, function_modes, run S9). Cold starts at 0.64 V with code 1111 (the top code), run S10: VOUT peaks 1.244 V at tt and 1.319 V at ff_hot in parallel (stress), 1.224 V and 1.383 V in series (stress_series); at ff_hot its mean over 40-50 us is 1.265 V (parallel) | charges the tag's storage capacitor (specified with 100 pF plus the load). The limiter shunts any excess charge to GND. |
| GND | ground | 0 V | substrate and every return. |
| RANGE | static input | VIN-referred: 0 V = series, VIN = parallel | set it high only when VIN >= 0.40 V. Leave it at 0 V at cold start, the tag's logic being asleep: the level shifter holds the core in series until VOUT is good, whatever RANGE is, and the series range also starts at 0.64 V (a cold start in a strong field, bench stress_series). Strap or drive it through at most 10 kohm. |
| TRIM3..TRIM0 | static inputs | VOUT-referred: 1 = VOUT, 0 = GND | the threshold code, TRIM3 the most significant bit; the threshold is not monotonic in the code (bit 0 weighs about as much as bit 1), so a trim must read the codes it compares. 1000 is the design centre and an untrimmed part's code. Strap through at most 10 kohm (benches use 10 kohm). |

## Operating conditions

| quantity | min | typ | max | unit |
|---|---|---|---|---|
| VIN (open-circuit source behind 1 kohm) | 0.26 | 0.50 | 0.64 | V |
| temperature | 0 | 27 | 70 | C |
| storage capacitor on VOUT (benches) | | 100 | | pF |
| load on VOUT, held once VOUT is up (settled, tt; runs W4) | | | 5 uA at 0.50 V in parallel (10 uA: 1.021 V); 1 uA at 0.30 V in series (2 uA does not hold); 1.80 uA into 1.00 V at 0.40 V in parallel | |
| load on VOUT at cold start (as specified; run W5 below the table) | 0 | | 0 | uA |
| process corners signed off | ss (0 C, 0.26 V, res/cap wcs) | tt (27 C, 0.50 V) | ff (70 C, 0.64 V, res/cap bcs) | |

Start-up is specified with no load. At 0.26 V (tt) the IP does not start with 0.5 uA on from
cold: VOUT 0.011 V at 220 us, never near the VIN pin's 0.256 V; with 0.2 uA it climbs, far
slower than with no load (0.409 V at 200 us, 0.454 V at 220 us, where no load reaches 0.70 V
at 204.2 us); run W5, extracted core, bench startup_load. Keep the tag's load off until VOUT
is up. The load figures held once VOUT is up are from settled starts (run W4, Sweeps below).

## Characteristics

Every row of the specification and the project's own rows, at each corner, with its limit,
margin and source. Generated by `tools/results_table.py` from the sign-off run named under
the table.

Source of every figure in this table: **extracted** (the drawn core's extracted netlist with
the other blocks' schematics; signoff's netlist column writes 'schematic' for such runs).
A row left "not measured" had a run with no value: startup_time and trimmed_vout at ss_cold,
and the stretch row startup_low_stretch at tt and ss_cold, where VOUT never reaches 0.70 V in
220 us (run S10: startup_time 55.6 us at tt, 19.6 us at ff_hot; trimmed_vout 31.8 mV at tt,
39.8 mV at ff_hot; startup_low_stretch 162.0 us at ff_hot).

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

## Trim procedure

Production trim at 27 C, `tools/trim.py` (the row trimmed_vout runs it once at each corner):

1. Supply the part at VIN 0.64 V through 1 kohm with 0.2 uA on VOUT and RANGE high, at 27 C.
2. Coarse search: from a settled VOUT near the rail, step the code upward through 0000,
   0100, 1000, 1100 and 1111 on the TRIM pins (20 us at 0000, then one code every 6 us, real
   edges through 10 kohm) and take the mean VOUT over the last 2 us of each code's dwell.
3. Fine search: step upward in the same way through the codes between the two coarse codes
   whose means bracket 1.10 V (none where 1.10 V lies outside the coarse means): about 8
   codes read in all.
4. Keep the code whose mean lies nearest 1.10 V (on a tie the lower code) and strap it.
5. The script checks the strapped code in three more runs, at 0, 27 and 70 C: the trimmed
   error is the worst |VOUT - 1.10 V| over the settled window of the three. The 27 C run's
   settled mean must lie within 10 mV of the search's mean at that code, or the search did
   not read a settled VOUT and the part is refused (review D5).

Adjacent codes are unequally spaced and some steps are negative. The trim units are binary
in W/L, but a narrow device's leakage does not scale with W/L: the bit-0 unit moves the
threshold 0.95x as far as the bit-1 unit at tt, 1.2x at ff and 0.3x at ss. Static trips of
the monitor and limiter at 27 C, every code, from a DC sweep of VOUT (`signoff sim
review/review.toml review_mon_codes --corner C`, schematic, the corners' models at 27 C):

| corner | code 0000 | code 1000 | code 1111 | step between adjacent codes | negative steps |
|---|---|---|---|---|---|
| tt | 1.004 V | 1.115 V | 1.182 V | -7.6 to +39.7 mV | 0011->0100, 0111->1000, 1011->1100 |
| ff_hot | 1.057 V | 1.151 V | 1.260 V | -67.6 to +87.3 mV | every step into an even code |
| ss_cold | 0.900 V | 1.030 V | 1.081 V | +2.7 to +35.6 mV | none |

The search above reads the coarse codes and every code between the two whose means bracket
1.10 V, so a code outside that bracket could lie nearer 1.10 V than any code it reads. On
these static trips it does not at tt or ff_hot: the search's codes hold the nearest code of
all 16 (0110 at tt, 0100 at ff_hot). The search itself reads step means, not static trips
(trim curve, below). The spread before trim (threshold_spread, code 1000, mismatch samples)
is reported in the table above.

## Area and layout

The pump core is drawn (`layout/vp_pump_core.py`, KLayout with the kit's PCells): 515 um x
258 um, 132,648 um2 (each NMOS switch of the chain in its own isolated p-well), DRC clean in
the kit's KLayout deck and LVS matched by signoff (Magic and netgen), its row
core_parallel_iout met at every corner on the extracted netlist (`signoff run
signoff/vp_pump_core.toml`, run S10: SIGNOFF PASS, with DRC and LVS of one stage alone at
vp_stage's default sizes). The other blocks are not drawn; their area is
not stated.

![the pump core's layout](plots/vp_pump_core.png)

## Curves

![function_modes at tt](plots/function_modes_tt.png)

The whole IP from cold at tt (bench function_modes, run S9, extracted core; the plot drawn by
tools/plot_modes.py from that run's modes.dat, `make sim` makes it again): start-up at
0.30 V in series, VOUT at 0.80 V at 82.6 us, the step to 0.50 V at 150 us with RANGE to
parallel (SER_H up at 155.1 us; VOUT peaks at 1.358 V at 153.5 us), 0.64 V from 200 us,
1.108 V mean over the last 10 us; lowest VOUT from 150 us 1.084 V (row function_modes).
Start-up at 0.30 V: 55.6 us at tt, 19.6 us at ff_hot, none within 220 us at ss_cold (run S10).
Run S10's function_modes gave the same figures as S9's (VOUT peak 1.358 V, 1.112 V at the end).

### Sweeps (`make sweeps`): the records too long for CI

Made by tools/sweeps.py (`make sweeps`): each transistor point is one `signoff sim` run of a
sign-off bench (low_range, high_range, startup, trim, model from signoff/velvet_pump.toml) or
of the load deck benches/parallel_load.sp (sweeps/sweeps.toml), set by `--at` (vdd, temp,
iload), in its own folder build/sweeps/NAME; `collect` gathers each run's figures into
build/sweeps/points.csv (a figure that signoff's summary line shortens is read from the run's
own log), `model` draws the model's curves, `plots` the PNGs. **Run W4** (2026-12-24, commit
5429e23, the switched-body core extracted, the landed driver and leakage monitor):
`tools/sweeps.py runs` with 12 of its 15 points (all but the three trim points), two runs at a
time, one thread each, then `collect`, `model` and `plots`. The trim points were not run in W4;
the trim curve below is still run W2's (the leakage monitor, the earlier core). Every
transistor figure is from the whole IP with the **extracted pump core** (the other blocks as
schematics), at tt, 27 C, unless named; figures marked "README" are from the sign-off run named
there (run S8; run S9 gave the same figures).

The model curves are from the behavioural model (model/velvet_pump.sv, Icarus) with the
parameters of W4's own model bench run at tt (build/sweeps/model_tt, tools/model.py, VIN
0.30 V, series: f 1.839 MHz, C 10.01 pF, alpha 0.0584, V_sw = V_sw0 + R_sw I with V_sw0
-81.3 mV and R_sw 116.8 kohm from block runs held at 0.70 and 1.10 V, I_clk 3.57 uA, V_lim
1.175 V; that run's model 1.1422 V against the transistors' 1.0902 V, 4.76 %), only VIN, I_out
and the range varied (build/sweeps/model_*.csv). Those parameters come from block runs at
0.30 V in series; at other VIN and in parallel the model keeps them, so its curves away from
0.30 V series are an extrapolation, and a poor one: the line's negative V_sw0 (the pump at
0.30 V tt behaves nearly as a current source, design notes) makes the model's no-load series
level reach the limiter at every VIN from 0.22 V, where the transistors do not start.
Where the limiter sets VOUT, the model's input current leaves out the shunt's sink, so the
model gives no PCE there; model output below 0 V is not drawn.

### VOUT against load current

![VOUT against load](plots/sweep_vout_load.png)

Settled start (benches/settled.spice), mean VOUT over 70-80 us, 100 pF plus the load; the
drift is from the 50-60 us mean (positive: the figure is a lower bound of the settled value).

| range, VIN | load | VOUT, transistors | drift | run | VOUT, model |
|---|---|---|---|---|---|
| series, 0.30 V | 0.2 uA | 1.0902 V | -3.15 mV/us (settling onto the limiter) | W4 low_0p2 (low_range --at iload=0.2u) | 1.175 V (limiter) |
| series, 0.30 V | 0.5 uA | 1.1187 V | | README (run S8, row low_range_vout) | 1.175 V (limiter) |
| series, 0.30 V | 1 uA | 1.0748 V | +2.17 mV/us | W4 low_1 | 1.142 V |
| series, 0.30 V | 2 uA | 0.5905 V | -2.14 mV/us | W4 low_2 | 0.542 V |
| parallel, 0.50 V | 1 uA | 1.1108 V | +0.001 mV/us | W4 par_1 (parallel_load --at iload=1u) | 1.175 V (limiter) |
| parallel, 0.50 V | 5 uA | 1.1075 V | -0.45 mV/us | W4 par_5 | 0.834 V |
| parallel, 0.50 V | 10 uA | 1.0214 V | -0.001 mV/us | W4 par_10 | 0.071 V |

The series range meets the low_range row's 0.80 V at 0.30 V up to 1 uA (1.075 V). **Failure:**
at 2 uA it does not hold: 0.590 V at 70-80 us and still falling 2.1 mV/us (W2, on the earlier
core: 0.394 V); the model, whose switch-drop line was fitted between 1.06 and 1.74 uA, gives
0.542 V there. In parallel at 0.50 V the limiter holds VOUT near 1.10 V up to 5 uA (1.108 V);
at 10 uA the pump sets it (1.021 V), where the model with the series parameters reads nothing
like it (0.071 V): its clock frequency, switch drop and stage count are those of 0.30 V in
series (pending model_sweep_params).

### PCE against VIN and against load

![PCE](plots/sweep_pce.png)

Against VIN: bench high_range (parallel, VOUT held at 1.00 V by a source through 100 ohm),
PCE = P_out / P_in at the VIN pin over 20 clock periods (tools/pce.py).

| VIN | PCE | I_out | P_in | f_clk | run | model (VOUT held at 1.00 V) |
|---|---|---|---|---|---|---|
| 0.40 V | 29.7 % | 1.80 uA | 6.08 uW | 1.526 MHz | W4 high_0p40 | 53.7 %, 2.02 uA |
| 0.50 V | 55.8 % | 10.68 uA | 19.21 uW | | README (run S8) | 52.7 %, 3.91 uA |
| 0.64 V | 51.6 % | 20.58 uA | 40.27 uW | 1.492 MHz | W4 high_0p64 | 45.8 %, 6.56 uA |

At 0.64 V the pump delivers 20.6 uA into 1.00 V at 51.6 % (40.3 uW in: the high_range_pin
row's 20 uW bounds 0.50 V only). At 0.40 V, the bottom of the parallel range, the two chains
of two deliver 1.80 uA at 29.7 % (W2, on the earlier core: 0.24 uA, 6.0 %); the high_range rows
bind 5 uA and 20 % at 0.50 V only, so this is a record, not a row. The model's currents in
parallel are 2-5x low (the series parameters).

Against load, from the load points above (PCE = VOUT x I_load / (VIN_pin x I_in), over
70-80 us):

| range, VIN | load | PCE, transistors | VIN pin, I_in | run |
|---|---|---|---|---|
| parallel, 0.50 V | 1 uA | 7.3 % | 0.4673 V, 32.7 uA | W4 par_1 |
| parallel, 0.50 V | 5 uA | 35.9 % | 0.4669 V, 33.1 uA | W4 par_5 |
| parallel, 0.50 V | 10 uA | 54.7 % | 0.4593 V, 40.7 uA | W4 par_10 |

At 1 and 5 uA in parallel the pump makes more than the load takes and the limiter sinks the
rest, so PCE is 7.3 % and 35.9 %; at 10 uA the pump sets VOUT (1.021 V) and PCE is 54.7 %. The
series load points (low_range) print no input current, so no series PCE from the transistors
here.

### VOUT against VIN

![VOUT against VIN](plots/sweep_vout_vin.png)

Model only (0.2 uA, both ranges over 0.22-0.64 V): with W4's parameters series sits on the
limiter's 1.175 V from 0.22 V up and parallel reaches it at 0.36 V (0.757 V at 0.22 V); the
start-up points below show the transistors do not do that at the bottom of the window, so the
model's series curve there is not a prediction (the negative V_sw0 of a line fitted at
1.06-1.74 uA). One transistor point beside it: function_window tt (0.50 V, parallel, 0.2 uA,
from cold), 1.112 V (README, run S8). No other transistor point of this curve was run.

### VOUT against trim code

![VOUT against trim code](plots/sweep_trim.png)

Run W2 (2026-12-23; the leakage monitor and the earlier core, before the coarse-then-fine
search: all 16 codes read). The trim search of tools/trim.py at 27 C (VIN 0.64 V, parallel, 0.2 uA, settled start at
1.00 V; the code counts 0000 -> 1111, one step every 6 us): the mean VOUT over the last 2 us of
each step, read from the run's search.dat (build/sweeps/trim_means.csv), at each corner.

| code | tt (W2 trim_tt) | ff_hot (W2 trim_ff_hot) | ss_cold (W2 trim_ss_cold) |
|---|---|---|---|
| 0000 | 1.0029 V | 1.0523 V | 0.6358 V |
| 0001 | 0.9704 V | 1.1353 V | 0.6739 V |
| 0010 | 1.0595 V | 1.1242 V | 0.6740 V |
| 0011 | 1.0461 V | 1.1900 V | 0.6739 V |
| 0100 | 1.0799 V | 1.1219 V | 0.6739 V |
| 0101 | 1.0601 V | 1.1860 V | 0.6739 V |
| 0110 | 1.0999 V | 1.1712 V | 0.6739 V |
| 0111 | 1.1236 V | 1.2289 V | 0.6739 V |
| 1000 | 1.1143 V | 1.1491 V | 0.6739 V |
| 1001 | 1.1314 V | 1.2047 V | 0.6739 V |
| 1010 | 1.1314 V | 1.1910 V | 0.6739 V |
| 1011 | 1.1690 V | 1.2449 V | 0.6739 V |
| 1100 | 1.1306 V | 1.1896 V | 0.6739 V |
| 1101 | 1.1846 V | 1.2439 V | 0.6739 V |
| 1110 | 1.1637 V | 1.2245 V | 0.6739 V |
| 1111 | 1.2081 V | 1.2834 V | 0.6739 V |

trim_tt: code 0110 chosen (search mean 1.0999 V), err 13.37 mV at 27 C (row trimmed_vout,
limit 60 mV: met at tt 27 C). trim_ff_hot: code 0100 chosen (search mean 1.1219 V), err
39.11 mV (met at ff_hot 27 C, 21 mV of margin). **Failure at ss_cold:** VOUT sits at
0.674 V for every code from 0001 up (0.636 V at 0000), the limiter holding it there: the
leakage monitor's trip lies far below 1.10 V at ss for every code (review D3); the script
keeps code 0010 (search mean 0.6740 V, the codes within 0.1 mV of each other) and the check
gives err 440.7 mV (row trimmed_vout missed at ss_cold, pending).

The step means do not rise monotonically with the code at tt and ff_hot: at tt 0001 reads
below 0000 and 1100 below 1011; at ff_hot every odd code reads above the even code after it
(1.1353 V at 0001 against 1.1242 V at 0010, 1.2289 V at 0111 against 1.1491 V at 1000). Part
of this is the search's dynamics (the design notes: trim search against the monitor loop,
review D5; the monitor's detection delay): each TRIM edge moves the comparison node, the
shunt answers with its full sink after the sensing stack's delay and VOUT is still moving
6 us into a step, so a step mean depends on the step before it as much as on its own code.
The static trip is not monotonic either (Trim procedure, above): the bit-0 unit leaks about
as much as the bit-1 unit at tt and more at ff, because a narrow device's leakage does not
scale with W/L, so at ff 27 C every step into an even code goes down (review_mon_codes). These are search means, not the settled VOUT of
each code strapped; the spread over the 16 codes is 0.970-1.208 V at tt and 1.052-1.283 V at
ff_hot.

### Start-up time against VIN

![start-up time](plots/sweep_startup.png)

Bench startup (series, no load, 100 pF, every node from 0 V, code 1000): time for VOUT to
reach 0.70 V; the run ends at 220 us (limit 200 us at 0.30 V).

| VIN | t(0.70 V) | run |
|---|---|---|
| 0.22 V | no figure: VOUT does not reach 0.70 V in 220 us (the run went to its end) | W4 start_0p22 |
| 0.26 V | 204.2 us (the 0.30 V row's 200 us would be missed by 4 us) | W4 start_0p26 |
| 0.30 V | 55.6 us (met, 200 us) | README (run S8) |
| 0.40 V | 15.1 us | W4 start_0p40 |

With a load on from cold (bench startup_load: startup's set-up with benches/load.spice on
VOUT from t = 0), **run W5** (2026-12-24, `tools/sweeps.py runs start_0p26_load0p2
start_0p26_load0p5`, the circuits of run S9, extracted core, tt, 0.26 V):

| VIN | load | VOUT at 100 / 200 / 220 us | t(0.70 V) | run |
|---|---|---|---|---|
| 0.26 V | 0.2 uA | 0.166 / 0.409 / 0.454 V | not within 220 us | W5 start_0p26_load0p2 |
| 0.26 V | 0.5 uA | 0.010 / 0.009 / 0.011 V (VIN pin 0.256 V) | **no start-up** | W5 start_0p26_load0p5 |

At tt the switched-body core starts at 0.26 V, the bottom of the window (W2 on the earlier
core: no 0.70 V in 220 us), in 204 us; at 0.22 V (the stretch row startup_low_stretch) it does
not within 220 us. At ss_cold the IP starts neither at 0.26 V nor at 0.30 V (README: the clock
driver at ss 0 C).

### What was not run

- No corner other than tt for the load, PCE and start-up curves (the trim curve, W2, has all
  three); the trim points were not run in W4. The loaded start-up (W5) was run at 0.26 V
  only, with 0.2 and 0.5 uA.
- The model's curves keep the parameters of 0.30 V in series (no per-VIN or per-range block
  runs): pending model_sweep_params.

## Noise

Not stated: ngspice has no periodic noise analysis and its devices are silent in
transient, so a clocked circuit's noise would be an estimate from .noise; none was made.
