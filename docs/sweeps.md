# Sweeps (`make sweeps`): the records too long for CI

Made by `make sweeps` (tools/sweeps.py): each transistor point is one `signoff sim` run of a
sign-off bench (low_range, high_range, startup, trim) or of the load deck
benches/parallel_load.sp (sweeps/sweeps.toml), set by `--at` (vdd, temp, iload), in its own
folder build/sweeps/NAME; tools/sweeps.py collects the figures of each run's summary line into
build/sweeps/points.csv and the trim searches' step means into build/sweeps/trim_means.csv.
These runs are called **run W1** below (2026-12-23, two ngspice runs at a time, one thread
each). Every transistor figure here is from the whole IP with the **extracted pump core**
(signoff's log names the other blocks as schematics: vp_osc, vp_clkdrv, vp_levelshift,
vp_monitor, vp_limiter; its values.csv column still says 'schematic' for such runs, see the
README). All at tt, 27 C, unless named. Figures marked "README" are from the runs named there
and were not run again.

The model curves are from the behavioural model (model/velvet_pump.sv, Icarus) with the
parameters of the model bench at tt (tools/model.py, VIN 0.30 V, series: f 1.864 MHz,
C 10.01 pF, alpha 0.0955, V_sw 106.2 mV, I_clk 3.35 uA, V_lim 1.175 V), only VIN, I_out and
the range varied (build/sweeps/model_*.csv). Those parameters come from one block run at
0.30 V in series; at other VIN and in parallel the model keeps them, so its curves away from
0.30 V series are an extrapolation (the oscillator follows VIN, and V_sw falls with more gate
drive). Where the limiter sets VOUT, the model's input current leaves out the current that the
shunt sinks, so the model gives no PCE there.

## VOUT against load current

![VOUT against load](plots/sweep_vout_load.png)

Settled start (benches/settled.spice), mean VOUT over 70-80 us, 100 pF plus the load; the
drift is from the 50-60 us mean (positive: the figure is a lower bound of the settled value).

| range, VIN | load | VOUT, transistors | drift | run | VOUT, model |
|---|---|---|---|---|---|
| series, 0.30 V | 0.2 uA | 1.0065 V | +1.35 mV/us | W1 low_0p2 (low_range --at iload=0.2u) | 0.929 V |
| series, 0.30 V | 0.5 uA | 0.948 V | | README (signoff sim low_range tt) | 0.890 V |
| series, 0.30 V | 1 uA | 0.8324 V | +0.53 mV/us | W1 low_1 | 0.824 V |
| series, 0.30 V | 2 uA | 0.395 V | -4.71 mV/us | W1 low_2 | 0.694 V |
| parallel, 0.50 V | 1 uA | 1.1105 V | -0.57 mV/us | W1 par_1 (parallel_load --at iload=1u) | 1.156 V (limiter) |
| parallel, 0.50 V | 5 uA | not run | | W1 par_5: left out for the session's time | 1.015 V |
| parallel, 0.50 V | 10 uA | 1.0048 V | -0.001 mV/us | W1 par_10 | 0.838 V |

The series range meets the low_range row's 0.80 V at 0.30 V up to 1 uA (0.832 V, still
rising). **Failure:** at 2 uA it does not hold: VOUT falls from 0.80 V to 0.395 V at 70-80 us
and is still falling 4.7 mV/us (an upper bound), where the model gives 0.694 V; the pump's
output falls off between 1 and 2 uA far faster than the model's linear n / (2 f C). The model agrees at 1 uA (0.824 V against 0.832 V, 1.0 % low; the model bench's own
condition) and reads low at light load (0.929 V against at least 1.0065 V at 0.2 uA): the
transistors' output resistance falls with load less steeply than the model's n / (2 f C). In
parallel at 0.50 V the model with the series parameters reads far low at 10 uA (0.838 V
against 1.005 V, 17 %): its clock frequency and switch drop are those of 0.30 V in series.

## PCE against VIN and against load

![PCE](plots/sweep_pce.png)

Against VIN: bench high_range (parallel, VOUT held at 1.00 V by a source through 100 ohm),
PCE = P_out / P_in at the VIN pin over 20 clock periods (tools/pce.py).

| VIN | PCE | I_out | P_in | f_clk | run | model (VOUT held at 1.00 V) |
|---|---|---|---|---|---|---|
| 0.40 V | 3.09 % | 0.123 uA | 3.97 uW | 1.539 MHz | W1 high_0p40 | no current (the model's pump gives 1.00 V only above 0.44 V) |
| 0.50 V | 56.3 % | 10.59 uA | 18.84 uW | | README (run S3) | 57.5 %, 5.41 uA |
| 0.64 V | 50.0 % | 19.07 uA | 38.41 uW | 1.488 MHz | W1 high_0p64 | 53.2 %, 16.6 uA |

At 0.64 V the pump delivers 19.1 uA into 1.00 V at 50.0 % (38.4 uW in: the high_range_pin
row's 20 uW bounds 0.50 V only). At 0.40 V, the bottom of the parallel range, the two chains of two lift VIN to 1.00 V with
almost nothing to spare: 0.12 uA and 3.1 % (the high_range rows bind 5 uA and 20 % at 0.50 V
only; at 0.40 V this is a record, not a row). A load on the rail at 0.40 V is better served in
series (the range pin's choice at the range boundary).

Against load, from the load points above (P_in = VIN_pin x I_in over 70-80 us):

| range, VIN | load | PCE, transistors | VIN pin, I_in | run |
|---|---|---|---|---|
| parallel, 0.50 V | 1 uA | 8.8 % | 0.4734 V, 26.6 uA | W1 par_1 |
| parallel, 0.50 V | 10 uA | 54.5 % | 0.4599 V, 40.1 uA | W1 par_10 |

At 1 uA in parallel the pump makes far more than the load takes and the limiter sinks the
rest, so PCE is 8.8 %; at 10 uA the pump sets VOUT (1.005 V) and PCE is 54.5 %. The series
load points (low_range) print no input current, so no series PCE from the transistors here.

## VOUT against VIN

![VOUT against VIN](plots/sweep_vout_vin.png)

Model only (0.2 uA, both ranges over 0.22-0.64 V): series reaches the limiter's 1.175 V from
0.40 V, parallel from 0.50 V; at 0.26 V series the model gives 0.743 V and at 0.22 V 0.557 V.
One transistor point beside it: function_window tt (0.50 V, parallel, 0.2 uA, from cold),
1.112 V (README, run S3). No other transistor point of this curve was run (the start-up
points below give the time to 0.70 V, not the settled VOUT).

## VOUT against trim code

![VOUT against trim code](plots/sweep_trim.png)

The trim search of tools/trim.py at 27 C (VIN 0.64 V, parallel, 0.2 uA, settled start at
1.00 V; the code counts 0000 -> 1111, one step every 6 us): the mean VOUT over the last 2 us of
each step, read from the run's search.dat (build/sweeps/trim_means.csv).

| code | tt (W1 trim_tt) | ff_hot (W1 trim_ff_hot) |
|---|---|---|
| 0000 | 0.9977 V | 1.0522 V |
| 0001 | 0.9683 V | 1.1395 V |
| 0010 | 1.0577 V | 1.1243 V |
| 0011 | 1.0445 V | 1.1980 V |
| 0100 | 1.0800 V | 1.1222 V |
| 0101 | 1.0590 V | 1.1938 V |
| 0110 | 1.0989 V | 1.1715 V |
| 0111 | 1.1226 V | 1.2400 V |
| 1000 | 1.1156 V | 1.1495 V |
| 1001 | 1.1303 V | 1.2134 V |
| 1010 | 1.1308 V | 1.1915 V |
| 1011 | 1.1682 V | 1.2569 V |
| 1100 | 1.1306 V | 1.1899 V |
| 1101 | 1.1837 V | 1.2558 V |
| 1110 | 1.1632 V | 1.2239 V |
| 1111 | 1.2078 V | 1.2845 V |

trim_tt: code 0110 chosen (search mean 1.0989 V), the check at 27 C settles at 1.0945 V,
err 14.56 mV (row trimmed_vout, limit 60 mV: met at tt 27 C). trim_ff_hot: code 0100 chosen (search mean 1.1222 V), the check at 27 C settles at 1.1215 V, err 39.18 mV (met at ff_hot 27 C, 21 mV of margin).

The step means do not rise monotonically with the code at either corner: at tt 0001 reads
below 0000 and 1100 below 1011; at ff_hot every odd code reads above the even code after it
(1.1395 V at 0001 against 1.1243 V at 0010, 1.2400 V at 0111 against 1.1495 V at 1000). The
design notes (trim search against the monitor loop, review D5) say why: each TRIM edge moves
the comparison node, the shunt answers with its full sink and VOUT is still moving 6 us into a
step, so a step mean depends on the step before it as much as on its own code. These are
search means, not the settled VOUT of each code strapped; the spread over the 16 codes is
0.968-1.208 V at tt and 1.052-1.285 V at ff_hot. ss_cold was not run (the trim script refuses
ss_cold at 27 C in run S3: README).

## Start-up time against VIN

![start-up time](plots/sweep_startup.png)

Bench startup (series, no load, 100 pF, every node from 0 V, code 1000): time for VOUT to
reach 0.70 V; the run ends at 220 us (limit 200 us at 0.30 V).

| VIN | t(0.70 V) | run |
|---|---|---|
| 0.22 V | no figure: VOUT does not reach 0.70 V in 220 us (the run went to its end) | W1 start_0p22 |
| 0.26 V | no figure: VOUT does not reach 0.70 V in 220 us (the run went to its end) | W1 start_0p26 |
| 0.30 V | 67.9 us (met, 200 us) | README (run S3) |
| 0.40 V | 16.1 us | W1 start_0p40 |

**Failures.** At tt the IP does not bring VOUT to 0.70 V within 220 us at 0.26 V, the bottom
of the specified window, nor at 0.22 V (the stretch row startup_low_stretch, 0.22 V: no
figure at tt). The startup deck saves VOUT but prints only t070, so how far VOUT got by
220 us is not known from these runs; the model puts the settled no-load VOUT at 0.769 V at 0.26 V
and 0.583 V at 0.22 V (below 0.70 V: no start-up to expect there) with the tt parameters of 0.30 V (the oscillator at 0.26 V is slower than that, so
the pump's own level may lie below 0.70 V as well as being slow to reach it). Not fixed
here: the start-up at the bottom of the window belongs to the clock driver's and chain end's
revision (review D1, D2); a longer startup run that prints VOUT at its end would say which
of the two it is.

## What was not run

- par_5 (parallel 5 uA): in tools/sweeps.py's list, left out of run W1 for the session's
  time; `make sweeps` runs it.
- Trim at ss_cold: not run (refused by the trim script there in run S3).
- The model bench at tt was not rerun for these curves: its parameter file is the one of the
  model bench's tt run made with the model (values above); `make sweeps` takes the file of
  its own model bench run (build/sweeps/model_tt) through MODEL_PARAMS.
- No corner other than tt for the load, PCE and start-up curves.
