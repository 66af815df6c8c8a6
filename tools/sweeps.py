#!/usr/bin/env python3
"""velvet-pump's sweeps for the datasheet (`make sweeps`): the records too long for CI.

Three parts, each a sub-command:

- runs: the transistor points, each one `signoff sim` of an existing bench (low_range,
  high_range, startup, trim from signoff/velvet_pump.toml) or of the load decks
  benches/parallel_load.sp and benches/startup_load.sp (sweeps/sweeps.toml), at the
  typical corner unless the point says otherwise, with the condition set by --at (vdd,
  temp, iload). Two runs at a time; each run's folder is build/sweeps/NAME and its
  printed figures build/sweeps/NAME.log.
- collect: the figures of every point from its run's log into build/sweeps/points.csv
  (name, curve, corner, condition, figure, value); the trim searches' step means (the
  coarse codes and the fine codes around 1.10 V) from their coarse.dat and fine.dat into
  build/sweeps/trim_means.csv, 'none' for a code the search did not read. A point whose run gave no figure is
  written with the value 'none' and the run log's last error line, never left out.
- model PARAMS: dense curves from the behavioural model (model/velvet_pump.sv, Icarus),
  its parameters read from PARAMS (a file written by tools/model.py, `name = value`
  lines); vin_v, i_out_a and parallel are varied, the rest kept. Into build/sweeps/model_*.csv.
- plots: the PNGs in docs/plots/ from the csv files above.

PCE of a model point is P_out / P_in at the pin, as tools/pce.py takes it on the transistors:
    PCE = VOUT * I_out / (VIN_pin * I_in)
"""

import argparse
import csv
import os
import re
import subprocess
import sys
import tempfile

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import trim  # noqa: E402
from waveform import WaveformError, column, read_table  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join("build", "sweeps")
MODEL_SV = os.path.join("model", "velvet_pump.sv")
MODEL_TOP = "velvet_pump_model"
IP = "signoff/velvet_pump.toml"
SWEEPS = "sweeps/sweeps.toml"

# name, curve, configuration, bench, corner, --at values, figures read from its log
POINTS = [
    ("low_0p2", "vout_load_series", IP, "low_range", "tt", ["vdd=0.3", "iload=0.2u"], ["vout_v", "dvdt_mv_us"]),
    ("low_1", "vout_load_series", IP, "low_range", "tt", ["vdd=0.3", "iload=1u"], ["vout_v", "dvdt_mv_us"]),
    ("low_2", "vout_load_series", IP, "low_range", "tt", ["vdd=0.3", "iload=2u"], ["vout_v", "dvdt_mv_us"]),
    ("par_1", "vout_load_parallel", SWEEPS, "parallel_load", "tt", ["vdd=0.5", "iload=1u"],
     ["vout_v", "dvdt_mv_us", "vin_pin_v", "iin_ua"]),
    ("par_5", "vout_load_parallel", SWEEPS, "parallel_load", "tt", ["vdd=0.5", "iload=5u"],
     ["vout_v", "dvdt_mv_us", "vin_pin_v", "iin_ua"]),
    ("par_10", "vout_load_parallel", SWEEPS, "parallel_load", "tt", ["vdd=0.5", "iload=10u"],
     ["vout_v", "dvdt_mv_us", "vin_pin_v", "iin_ua"]),
    ("high_0p40", "pce_vin", IP, "high_range", "tt", ["vdd=0.4"], ["pce_pct", "iout_ua", "pin_uw"]),
    ("high_0p64", "pce_vin", IP, "high_range", "tt", ["vdd=0.64"], ["pce_pct", "iout_ua", "pin_uw"]),
    ("trim_tt", "trim", IP, "trim", "tt", ["temp=27"], ["code", "err_mv", "vout_search_v"]),
    ("trim_ff_hot", "trim", IP, "trim", "ff_hot", ["temp=27"], ["code", "err_mv", "vout_search_v"]),
    ("trim_ss_cold", "trim", IP, "trim", "ss_cold", ["temp=27"], ["code", "err_mv", "vout_search_v"]),
    ("start_0p22", "startup_vin", IP, "startup", "tt", ["vdd=0.22"], ["t070_us"]),
    ("start_0p26", "startup_vin", IP, "startup", "tt", ["vdd=0.26"], ["t070_us"]),
    ("start_0p40", "startup_vin", IP, "startup", "tt", ["vdd=0.4"], ["t070_us"]),
    # start-up with the tag's load on from cold, at the bottom of the window (no curve)
    ("start_0p26_load0p2", "startup_load", SWEEPS, "startup_load", "tt", ["vdd=0.26", "iload=0.2u"],
     ["t070_us", "vout_100us_v", "vout_200us_v", "vout_end_v", "vin_pin_end_v", "t_end_us"]),
    ("start_0p26_load0p5", "startup_load", SWEEPS, "startup_load", "tt", ["vdd=0.26", "iload=0.5u"],
     ["t070_us", "vout_100us_v", "vout_200us_v", "vout_end_v", "vin_pin_end_v", "t_end_us"]),
    # the model bench at tt: its parameter file (model.params in its run folder) feeds `model`
    ("model_tt", "model", IP, "model", "tt", ["vdd=0.3"], ["vout_model_v", "vout_t_v", "err_pct"]),
]

JUDGED = (0, 1)        # signoff sim's exits for a run it judged: all rows met / a row missed or not measured

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
MORE = re.compile(r"^(.*\S)\s+and\s+(\d+)\s+more$")
SHORTENED = "summary line shortened"


class SweepError(Exception):
    """A sweep input is missing or garbled, or a run cannot give its figure."""


# ---------------------------------------------------------------- measurement

def pce_pct(vout, i_out, vin_pin, i_in):
    """P_out / P_in in percent, input power at the VIN pin."""
    p_in = vin_pin * i_in
    if not p_in > 0:
        raise SweepError(f"input power {p_in:g} W is not positive")
    return 100.0 * vout * i_out / p_in


def trim_step_means(path, codes):
    """{code: mean} of a trim search's table (column vo) that stepped through codes."""
    try:
        data = read_table(path)
        return trim.step_means(column(data, "time"), column(data, "vo"), codes)
    except WaveformError as err:
        raise SweepError(str(err)) from err


def files_named(folder, names):
    """Paths of the files under FOLDER whose names are in NAMES."""
    return [os.path.join(base, f) for base, _, files in os.walk(folder) for f in files if f in names]


def trim_search_means(folder):
    """{code: mean} of the trim searches in a run folder: coarse.dat, then fine.dat where the
    coarse means bracket 1.10 V between two coarse codes that are not neighbours."""
    found = {}
    for path in files_named(folder, ("coarse.dat", "fine.dat")):
        name = os.path.basename(path)
        if name in found:
            raise SweepError(f"two {name} under {folder}")
        found[name] = path
    if "coarse.dat" not in found:
        raise SweepError(f"no coarse.dat under {folder}")
    means = trim_step_means(found["coarse.dat"], trim.COARSE)
    fine = trim.fine_codes(means)
    if fine:
        if "fine.dat" not in found:
            raise SweepError(f"no fine.dat under {folder} (codes {fine} expected)")
        means.update(trim_step_means(found["fine.dat"], fine))
    return means


def parse_figures(text):
    """{name: float} from a run's 'name = value' lines; a garbled value is an error."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            found[name] = float(value)
        except ValueError:
            continue            # ngspice's own 'name = text' lines (options, warnings)
    return found


def parse_sim_log(text, bench, corner):
    """({name: float}, note) from `signoff sim`'s summary line of one run:
        BENCH CORNER [k=v ...]: name=value, name=value, ...
    or, for a run that gave no figures, signoff's words on why (no '=' in them), returned as
    the note. A line that mixes figures with garbled items, or two summary lines in one
    log, is an error."""
    found, note, lines = {}, "", 0
    shortened = 0
    for line in text.splitlines():
        head, sep, tail = line.partition(": ")
        words = head.split()
        if not sep or len(words) < 2 or words[0] != bench or words[1] != corner:
            continue
        if not all("=" in w for w in words[2:]):
            continue
        lines += 1
        items = [item.strip() for item in tail.split(",")]
        if not any("=" in item for item in items):
            note = tail.strip()
            continue
        more = MORE.match(items[-1])
        if more:                # signoff shortens a long line: 'name=value and 8 more'
            items[-1], shortened = more.group(1), int(more.group(2))
        for item in items:
            name, eq, value = item.partition("=")
            if not eq or not re.match(r"^[A-Za-z_][A-Za-z0-9_]*$", name):
                raise SweepError(f"garbled figure {item!r} in: {line[:120]}")
            try:
                found[name] = float(value)
            except ValueError as err:
                raise SweepError(f"{name} is not a number: {value!r}") from err
    if lines > 1:
        raise SweepError(f"{lines} summary lines of {bench} {corner}, one expected")
    if shortened:
        note = f"{SHORTENED}: {shortened} more figures in the run's own log"
    return found, note


def run_log_figures(folder, bench):
    """{name: float} from the 'name = value' lines of the one run of BENCH under FOLDER
    (signoff's spec/BENCH/*/: command.log of a command bench, run.log of a deck), for the
    figures that a shortened summary line leaves out; no such log is an error."""
    logs = files_named(os.path.join(folder, "spec", bench), ("command.log", "run.log"))
    if len(logs) != 1:
        raise SweepError(f"{len(logs)} run logs of {bench} under {folder}, one expected")
    with open(logs[0], errors="replace") as handle:
        return parse_figures(handle.read())


# ---------------------------------------------------------------- model

PARAM_NAMES = ("vin_v", "r_src_ohm", "n_stages", "parallel", "alpha", "f_hz", "c_f", "v_sw0_v",
               "r_sw_ohm", "i_clk_a", "v_lim_v", "i_out_a")
MODEL_FIGURES = ("i_in_a", "vin_pin_v", "dickson_v", "v_lim_v", "vout_v")


def read_params(path):
    """The model's parameter file: every name of PARAM_NAMES once, nothing else."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as err:
        raise SweepError(f"cannot read the model's parameter file: {err}") from err
    params = {}
    for number, line in enumerate(lines, start=1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        match = re.match(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)$", text)
        if not match:
            raise SweepError(f"{path}:{number}: not a 'name = value' line: {line!r}")
        name, value = match.groups()
        if name not in PARAM_NAMES:
            raise SweepError(f"{path}:{number}: unknown parameter {name}")
        if name in params:
            raise SweepError(f"{path}:{number}: {name} given twice")
        try:
            params[name] = float(value)
        except ValueError as err:
            raise SweepError(f"{path}:{number}: {name} is not a number: {value!r}") from err
    missing = [n for n in PARAM_NAMES if n not in params]
    if missing:
        raise SweepError(f"{path}: missing {', '.join(missing)}")
    return params


class Model:
    """The SV model compiled once in Icarus, evaluated at one parameter set a run."""

    def __init__(self, workdir, root=ROOT, sv=None):
        sv = sv or os.path.join(root, MODEL_SV)
        if not os.path.isfile(sv):
            raise SweepError(f"the behavioural model {MODEL_SV} is not in this tree: "
                             "the model sweeps need it (branch model)")
        os.makedirs(workdir, exist_ok=True)
        self.workdir = workdir
        self.vvp = os.path.join(workdir, "velvet_pump_model.vvp")
        self._run(["iverilog", "-g2012", "-s", MODEL_TOP, "-o", self.vvp, sv])

    def _run(self, cmd):
        try:
            result = subprocess.run(cmd, capture_output=True, text=True)
        except OSError as err:
            raise SweepError(f"cannot run {cmd[0]}: {err}") from err
        text = result.stdout + result.stderr
        if result.returncode != 0 or "FATAL" in text:
            raise SweepError(f"{cmd[0]} failed (exit {result.returncode}): {text.strip()[-400:]}")
        return result.stdout

    def eval(self, params):
        with tempfile.NamedTemporaryFile("w", dir=self.workdir, suffix=".params", delete=False) as handle:
            for name in PARAM_NAMES:
                handle.write(f"{name} = {params[name]:.12g}\n")
            path = handle.name
        try:
            out = self._run(["vvp", "-n", self.vvp, f"+params={path}"])
        finally:
            os.unlink(path)
        figures = parse_figures(out)
        missing = [n for n in MODEL_FIGURES if n not in figures]
        if missing:
            raise SweepError(f"the model printed no {', '.join(missing)}")
        if "set_by = limiter" in out:
            figures["limited"] = 1.0
        elif "set_by = dickson" in out:
            figures["limited"] = 0.0
        else:
            raise SweepError("the model did not say which term set VOUT")
        return figures


def model_point(model, base, vin, i_out, parallel):
    params = dict(base, vin_v=vin, i_out_a=i_out, parallel=1.0 if parallel else 0.0)
    got = model.eval(params)
    got["pce_pct"] = pce_pct(got["vout_v"], i_out, got["vin_pin_v"], got["i_in_a"]) if i_out > 0 else 0.0
    return got


def held_point(model, base, vin, v_hold, parallel):
    """The model with VOUT held at v_hold (high_range's condition): the load current at which
    the Dickson term equals v_hold. Dickson is linear in I_out in the model's equations, so two
    evaluations give the line; a third at the answer checks it. None where even no load
    leaves the pump below v_hold."""
    a = model_point(model, base, vin, 0.0, parallel)
    if a["dickson_v"] <= v_hold:
        return None
    i_b = 1e-6
    b = model_point(model, base, vin, i_b, parallel)
    slope = (b["dickson_v"] - a["dickson_v"]) / i_b
    if not slope < 0:
        raise SweepError(f"the model's Dickson term does not fall with load ({slope:g} V/A)")
    i_out = (v_hold - a["dickson_v"]) / slope
    got = model_point(model, base, vin, i_out, parallel)
    if abs(got["dickson_v"] - v_hold) > 1e-5:
        raise SweepError(f"held point at {vin} V: Dickson {got['dickson_v']} V, not {v_hold} V")
    got["pce_pct"] = pce_pct(v_hold, i_out, got["vin_pin_v"], got["i_in_a"])
    got["i_out_a"] = i_out
    return got


def frange(a, b, n):
    return [a + (b - a) * k / (n - 1) for k in range(n)]


def model_curves(param_path, out=OUT, sv=None):
    base = read_params(param_path)
    model = Model(os.path.join(out, "model"), sv=sv)
    curves = {
        # VOUT and PCE against load: series at 0.30 V, parallel at 0.50 V
        "load_series": [("series", 0.30, i, False) for i in frange(0.0, 3e-6, 31)],
        "load_parallel": [("parallel", 0.50, i, True) for i in frange(0.0, 15e-6, 31)],
        # VOUT against VIN at 0.2 uA, both ranges over the whole window
        "vin_series": [("series", v, 0.2e-6, False) for v in frange(0.22, 0.64, 43)],
        "vin_parallel": [("parallel", v, 0.2e-6, True) for v in frange(0.22, 0.64, 43)],
    }
    names = ("mode", "vin_v", "i_out_a", "vin_pin_v", "i_in_a", "dickson_v", "vout_v", "limited", "pce_pct")
    for key, rows in curves.items():
        with open(os.path.join(out, f"model_{key}.csv"), "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(names)
            for mode, vin, i_out, par in rows:
                got = model_point(model, base, vin, i_out, par)
                writer.writerow([mode, f"{vin:.4g}", f"{i_out:.6g}"] + [f"{got[n]:.6g}" for n in names[3:]])
    # PCE against VIN, parallel, VOUT held at 1.00 V (high_range's condition)
    with open(os.path.join(out, "model_pce_vin.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(("vin_v", "i_out_a", "vin_pin_v", "i_in_a", "pce_pct"))
        for vin in frange(0.40, 0.64, 25):
            got = held_point(model, base, vin, 1.00, True)
            if got is None:
                writer.writerow([f"{vin:.4g}", "none", "none", "none", "none"])
            else:
                writer.writerow([f"{vin:.4g}"] + [f"{got[n]:.6g}" for n in ("i_out_a", "vin_pin_v", "i_in_a", "pce_pct")])
    with open(os.path.join(out, "model_params.txt"), "w") as handle:
        handle.write(f"# parameters of the model curves, from {param_path}; model {sv or MODEL_SV}\n")
        for name in PARAM_NAMES:
            handle.write(f"{name} = {base[name]:.9g}\n")


# ---------------------------------------------------------------- transistor runs

def point_command(point, out=OUT):
    name, _, config, bench, corner, at, _ = point
    cmd = ["signoff", "sim", config, bench, "--corner", corner, "--out", os.path.join(out, name), "-j", "1"]
    for value in at:
        cmd += ["--at", value]
    return cmd


def run_points(names, out=OUT, parallel=2):
    """Run the points, `parallel` at a time; True where every run was judged by signoff sim.

    signoff sim exits 1 where a row is missed or a run gave no value (a point at the bottom
    of the window, or the trim at ss_cold): such a point is a result, which `collect`
    records (its figures, or 'none' with the run log's error line) and the datasheet names.
    Any other exit (the configuration refused, signoff not found) fails the sweep."""
    os.makedirs(out, exist_ok=True)
    todo = [p for p in POINTS if not names or p[0] in names]
    unknown = set(names or []) - {p[0] for p in POINTS}
    if unknown:
        raise SweepError(f"no such point: {', '.join(sorted(unknown))}")
    running, ok = [], True
    while todo or running:
        while todo and len(running) < parallel:
            point = todo.pop(0)
            log = open(os.path.join(out, point[0] + ".log"), "w")
            print("sweeps: " + " ".join(point_command(point, out)), flush=True)
            running.append((point, subprocess.Popen(point_command(point, out), stdout=log,
                                                    stderr=subprocess.STDOUT), log))
        for item in list(running):
            point, proc, log = item
            if proc.poll() is not None:
                log.close()
                running.remove(item)
                print(f"sweeps: {point[0]} exit {proc.returncode}", flush=True)
                ok = ok and proc.returncode in JUDGED
        if running:
            try:
                running[0][1].wait(timeout=5)
            except subprocess.TimeoutExpired:
                pass
    return ok


def last_error(folder):
    """The last line of a run's ngspice or script log that says what went wrong."""
    lines = []
    for base, _, files in os.walk(folder):
        for f in files:
            if f in ("run.log", "search.log", "check.log") or f.endswith(".log") and "spec" in base:
                with open(os.path.join(base, f), errors="replace") as handle:
                    lines += [l.strip() for l in handle if re.search(r"\berror\b|too small|refused|trim\.py:|failed", l, re.I)]
    return lines[-1][:160] if lines else "no figure printed"


def collect(out=OUT):
    """points.csv and trim_means.csv from the runs' logs; returns the rows of points.csv."""
    rows = []
    for name, curve, _, bench, corner, at, wanted in POINTS:
        log = os.path.join(out, name + ".log")
        if not os.path.isfile(log):
            rows.append([name, curve, bench, corner, " ".join(at), "-", "none", "not run"])
            continue
        with open(log, errors="replace") as handle:
            figures, note = parse_sim_log(handle.read(), bench, corner)
        if note.startswith(SHORTENED):
            try:
                figures = {**run_log_figures(os.path.join(out, name), bench), **figures}
                note = ""
            except SweepError as err:
                note = f"{note}; {err}"
        for fig in wanted:
            if fig in figures:
                rows.append([name, curve, bench, corner, " ".join(at), fig, f"{figures[fig]:.6g}", ""])
            else:
                rows.append([name, curve, bench, corner, " ".join(at), fig, "none",
                             note or last_error(os.path.join(out, name))])
    with open(os.path.join(out, "points.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(("point", "curve", "bench", "corner", "at", "figure", "value", "note"))
        writer.writerows(rows)
    with open(os.path.join(out, "trim_means.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner"] + [f"{c:04b}" for c in range(trim.CODES)])
        for name, curve, _, _, corner, _, _ in POINTS:
            if curve != "trim":
                continue
            try:
                means = trim_search_means(os.path.join(out, name))
            except SweepError:
                means = {}
            writer.writerow([corner] + [f"{means[c]:.5g}" if c in means else "none" for c in range(trim.CODES)])
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    sub = parser.add_subparsers(dest="what", required=True)
    p = sub.add_parser("runs", help="the transistor points")
    p.add_argument("names", nargs="*", help="points to run (default all)")
    sub.add_parser("collect", help="points.csv and trim_means.csv from the runs")
    p = sub.add_parser("model", help="dense model curves")
    p.add_argument("params", help="parameter file written by tools/model.py")
    p.add_argument("--sv", help=f"the model's source (default {MODEL_SV})")
    sub.add_parser("plots", help="docs/plots/ from the csv files")
    args = parser.parse_args(argv)
    try:
        if args.what == "runs":
            return 0 if run_points(args.names) else 1
        if args.what == "collect":
            rows = collect()
            for row in rows:
                print(",".join(row))
            # a run that gave no figure is a recorded result (the datasheet names it); a point
            # never run leaves the sweep incomplete
            return 1 if any(r[7] == "not run" for r in rows) else 0
        if args.what == "model":
            model_curves(args.params, sv=args.sv)
            return 0
        if args.what == "plots":
            import sweep_plots
            sweep_plots.main(OUT, os.path.join("docs", "plots"))
            return 0
    except (SweepError, OSError) as err:
        print(f"sweeps.py: {err}", file=sys.stderr)
        return 1
    return 2


if __name__ == "__main__":
    sys.exit(main())
