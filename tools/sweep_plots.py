"""The datasheet's sweep plots (docs/plots/sweep_*.png) from build/sweeps/*.csv.

Model curves are lines, transistor points (whole IP, extracted pump core) are markers;
a point whose run gave no figure is drawn as an x at the axis's bottom and named in the
caption. Each figure's caption names the runs that made it and their source.
"""

import csv
import os

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

RUN = "make sweeps (tools/sweeps.py), signoff sim at tt unless named"
# The sign-off run's own tt points beside the sweeps (README, run S8, extracted core)
README_RUN = "run S8"
LOW_RANGE_TT = (0.5, 1.1187)       # low_range tt: 0.5 uA, VOUT (V)
HIGH_RANGE_TT = (0.50, 55.78)      # high_range tt: VIN (V), PCE (%)
WINDOW_TT = (0.50, 1.112)          # function_window tt: VIN (V), VOUT (V)
STARTUP_TT = (0.30, 55.6)          # startup tt: VIN (V), t(0.70 V) (us)


def dress(ax, title, xlabel, ylabel):
    """The plots' common frame: title, axis labels, light grid, small legend."""
    ax.set_title(title, fontsize=9)
    ax.set_xlabel(xlabel)
    ax.set_ylabel(ylabel)
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=7)


def read_csv(path):
    if not os.path.isfile(path):
        return None
    with open(path, newline="") as handle:
        return list(csv.DictReader(handle))


def num(text):
    return None if text in (None, "", "none") else float(text)


def points(rows, curve, figure):
    """[(at, value or None, note)] of one curve's figure."""
    out = []
    for r in rows or []:
        if r["curve"] == curve and r["figure"] == figure:
            at = dict(kv.split("=") for kv in r["at"].split())
            out.append((at, num(r["value"]), r["note"], r["corner"]))
    return out


def si(text):
    scale = {"u": 1e-6, "n": 1e-9, "m": 1e-3}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def finish(fig, path, caption):
    fig.text(0.01, 0.01, caption, fontsize=6, ha="left", va="bottom", wrap=True)
    fig.tight_layout(rect=(0, 0.11, 1, 1))
    fig.savefig(path, dpi=90)
    plt.close(fig)


def plot_load(out, rows, plots):
    fig, axes = plt.subplots(1, 2, figsize=(7.2, 3.0))
    for ax, key, curve, vin in ((axes[0], "series", "vout_load_series", 0.30),
                                (axes[1], "parallel", "vout_load_parallel", 0.50)):
        model = read_csv(os.path.join(out, f"model_load_{key}.csv"))
        if model:
            model = [r for r in model if float(r["vout_v"]) > 0]     # no output past the pump's reach
            ax.plot([1e6 * float(r["i_out_a"]) for r in model], [float(r["vout_v"]) for r in model],
                    "-", label="model")
        got = points(rows, curve, "vout_v")
        ok = [(1e6 * si(a["iload"]), v) for a, v, _, _ in got if v is not None]
        if key == "series":
            ok.append(LOW_RANGE_TT)    # low_range's own point (README)
        if ok:
            ax.plot(*zip(*ok), "o", label="transistors (extracted core)")
        bad = [1e6 * si(a["iload"]) for a, v, _, _ in got if v is None]
        if bad:
            ax.plot(bad, [0.0] * len(bad), "x", color="red", label="no figure")
        dress(ax, f"{key}, VIN {vin:.2f} V, tt", "load current (uA)", "VOUT (V)")
    finish(fig, os.path.join(plots, "sweep_vout_load.png"),
           f"VOUT against load. Lines: model (model bench tt parameters, 0.30 V series). Markers: low_range and "
           f"parallel_load, settled start, mean 70-80 us, extracted core, {RUN}; 0.5 uA series: "
           f"low_range tt, {README_RUN} (README).")


def plot_pce(out, rows, plots):
    fig, axes = plt.subplots(1, 2, figsize=(7.2, 3.0))
    ax = axes[0]
    model = read_csv(os.path.join(out, "model_pce_vin.csv"))
    if model:
        ok = [(float(r["vin_v"]), float(r["pce_pct"])) for r in model if r["pce_pct"] != "none"]
        if ok:
            ax.plot(*zip(*ok), "-", label="model, VOUT held 1.00 V")
    got = points(rows, "pce_vin", "pce_pct")
    readme = [HIGH_RANGE_TT]     # high_range tt vdd=0.5 (README), extracted core
    ok = [(float(a["vdd"]), v) for a, v, _, _ in got if v is not None] + readme
    ax.plot(*zip(*sorted(ok)), "o", label="high_range (extracted core)")
    bad = [float(a["vdd"]) for a, v, _, _ in got if v is None]
    if bad:
        ax.plot(bad, [0.0] * len(bad), "x", color="red", label="no figure")
    ax.axhline(20.0, color="grey", ls="--", lw=0.8)
    dress(ax, "PCE against VIN, parallel, tt", "VIN open-circuit (V)", "PCE (%)")
    ax = axes[1]
    for key, vin in (("series", 0.30), ("parallel", 0.50)):
        model = read_csv(os.path.join(out, f"model_load_{key}.csv"))
        if model:
            # where the limiter sets VOUT the model's input current leaves out the shunt's
            # sink, so its PCE there means nothing: drawn only where the Dickson term sets VOUT
            free = [r for r in model if float(r["limited"]) < 0.5 and float(r["vout_v"]) > 0]
            ax.plot([1e6 * float(r["i_out_a"]) for r in free], [float(r["pce_pct"]) for r in free],
                    "-", label=f"model, {key} {vin:.2f} V")
    vout = {p[0]["iload"]: p[1] for p in points(rows, "vout_load_parallel", "vout_v")}
    vpin = {p[0]["iload"]: p[1] for p in points(rows, "vout_load_parallel", "vin_pin_v")}
    iin = {p[0]["iload"]: p[1] for p in points(rows, "vout_load_parallel", "iin_ua")}
    ok = []
    for k in vout:
        if None not in (vout[k], vpin.get(k), iin.get(k)) and iin[k] > 0:
            ok.append((1e6 * si(k), 100 * vout[k] * si(k) / (vpin[k] * iin[k] * 1e-6)))
    if ok:
        ax.plot(*zip(*sorted(ok)), "o", label="parallel_load 0.50 V (extracted core)")
    dress(ax, "PCE against load, tt", "load current (uA)", "PCE (%)")
    finish(fig, os.path.join(plots, "sweep_pce.png"),
           "PCE = P_out / P_in at the VIN pin. Left: high_range (VOUT held at 1.00 V) at 0.40 and 0.64 V "
           "(make sweeps), 0.50 V from " + README_RUN + " (README). Right: along the load curves (parallel_load: mean "
           f"70-80 us). Lines: model (tt parameters, 0.30 V series), drawn only where the pump, not the "
           f"limiter, sets VOUT. {RUN}.")


def plot_vin(out, plots):
    fig, ax = plt.subplots(figsize=(4.2, 3.0))
    for key in ("series", "parallel"):
        model = read_csv(os.path.join(out, f"model_vin_{key}.csv"))
        if model:
            ax.plot([float(r["vin_v"]) for r in model], [float(r["vout_v"]) for r in model], "-",
                    label=f"model, {key}")
    ax.plot([WINDOW_TT[0]], [WINDOW_TT[1]], "o", label=f"function_window tt ({README_RUN})")
    ax.axvline(0.40, color="grey", ls=":", lw=0.8)
    dress(ax, "VOUT against VIN, 0.2 uA, tt", "VIN open-circuit (V)", "VOUT (V)")
    finish(fig, os.path.join(plots, "sweep_vout_vin.png"),
           "Lines: model (build/sweeps/model_vin_*.csv), parameters from model bench tt (0.30 V, series). "
           f"Marker: function_window tt, {README_RUN}, extracted core.")


def plot_trim(out, plots):
    fig, ax = plt.subplots(figsize=(4.2, 3.0))
    means = read_csv(os.path.join(out, "trim_means.csv")) or []
    for r in means:
        vals = [(c, num(r[f"{c:04b}"])) for c in range(16)]
        ok = [(c, v) for c, v in vals if v is not None]
        if ok:
            ax.plot(*zip(*ok), "o-", ms=3, label=f"{r['corner']}, 27 C")
    ax.axhline(1.10, color="grey", ls="--", lw=0.8)
    ax.set_title("VOUT against trim code (search step means)", fontsize=9)
    ax.set_xlabel("code TRIM3..0")
    ax.set_ylabel("VOUT (V)")
    ax.set_xticks(range(0, 16, 3))
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=7)
    finish(fig, os.path.join(plots, "sweep_trim.png"),
           "Mean VOUT over the last 2 us of each 6 us code step of tools/trim.py's coarse and fine "
           "searches (coarse.dat, fine.dat), "
           f"VIN 0.64 V, 0.2 uA, extracted core. {RUN}.")


def plot_startup(out, rows, plots):
    fig, ax = plt.subplots(figsize=(4.2, 3.0))
    got = points(rows, "startup_vin", "t070_us")
    ok = [(float(a["vdd"]), v) for a, v, _, _ in got if v is not None] + [STARTUP_TT]
    ax.plot(*zip(*sorted(ok)), "o-", label="startup (extracted core)")
    bad = [float(a["vdd"]) for a, v, _, _ in got if v is None]
    if bad:
        ax.plot(bad, [220.0] * len(bad), "x", color="red", ms=8, label="no 0.70 V in 220 us")
    ax.axhline(200.0, color="grey", ls="--", lw=0.8)
    dress(ax, "start-up time to 0.70 V, series, no load, tt", "VIN open-circuit (V)", "t(VOUT = 0.70 V) (us)")
    finish(fig, os.path.join(plots, "sweep_startup.png"),
           f"startup bench from all nodes at 0 V; 0.30 V from {README_RUN} (README), the rest {RUN}.")


def main(out, plots):
    os.makedirs(plots, exist_ok=True)
    rows = read_csv(os.path.join(out, "points.csv"))
    if rows is None:
        raise OSError(f"no {out}/points.csv: run `tools/sweeps.py collect` first")
    plot_load(out, rows, plots)
    plot_pce(out, rows, plots)
    plot_vin(out, plots)
    plot_trim(out, plots)
    plot_startup(out, rows, plots)
