#!/usr/bin/env python3
"""Production trim of velvet-pump's output threshold, and the trimmed-VOUT checks.

One command bench a corner (row trimmed_vout), as a part is trimmed: the code is
chosen once at 27 C, then the part is used at any temperature. Every transient
starts from a settled state near the rail (VOUT at START_V, the pump's stage
nodes on the ladder of benches/settled.spice, VIN rising in 1 us), never from a
cold start; each runs the whole IP at the row's VIN with 0.2 uA load.

1. Coarse search, at 27 C: the IP settles at code 0000 for SETTLE_S, then the
   code steps upward through COARSE (0000, 0100, 1000, 1100, 1111), one step
   every STEP_S, driven on the TRIM pins by piecewise-linear sources through
   10 kohm with real edges (upward, so that the pump and not the 0.2 uA load
   moves VOUT). The mean VOUT over the last WINDOW_S of each dwell is that
   code's output.
2. Fine search, at 27 C: the codes strictly between the two coarse codes whose
   means bracket TARGET_V, upward in the same way (none where TARGET_V lies
   below code 0000's mean or above code 1111's). Of all codes read in the two
   searches (about 8), the one whose mean lies nearest TARGET_V is kept.
3. Checks, one transient each at 0, 27 and 70 C, run side by side (three ngspice
   processes of one thread each): the IP with that code strapped
   (a 1 to VOUT, a 0 to GND, each through 10 kohm); a check's error is the
   worst |VOUT - TARGET_V| over its settled window CHECK_FROM_S..CHECK_TO_S,
   and err_mv is the worst of the three. The 27 C check's mean must lie within
   AGREE_V of the chosen code's search mean, or the search did not read a
   settled VOUT and the script fails (review D5).

Run by signoff as a command bench: it reads $SIGNOFF_HEADER (models, corner,
seed) and $SIGNOFF_NETLIST (the cells), runs ngspice in $SIGNOFF_DIR and prints
"name = value" lines: the coarse means at codes 0000, 1000 and 1111 (the spread
before trim, reported), the chosen code and its search mean, each check's mean
VOUT and error (err_0c_mv, err_27c_mv, err_70c_mv) and err_mv. The search and
check temperatures are the procedure's own, whatever the row's temperature. It
exits non-zero when a simulation fails, its output is missing or garbled, or
the 27 C check disagrees with the search.
"""

import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waveform import WaveformError, column, extreme_between, mean_between, read_table  # noqa: E402

TARGET_V = 1.10        # the specification's rail
CODES = 16             # TRIM3..TRIM0, TRIM3 the most significant bit
COARSE = (0, 4, 8, 12, 15)   # the coarse search's codes; 0000, 1000 and 1111 give the pre-trim spread
START_V = 1.00         # VOUT's initial condition in every transient: near the rail and below
                       # the middle codes' trips, so the pump (not the shunt) brings VOUT up
SETTLE_S = 20e-6       # at a search's first code
STEP_S = 6e-6          # one code step
WINDOW_S = 2e-6        # averaged at the end of each dwell
EDGE_S = 20e-9         # tester edge on a TRIM pin
HIGH_V = 1.10          # tester level for a 1 during the search: the nominal rail
CHECK_TO_S = 50e-6     # check run length, from VOUT = START_V
CHECK_FROM_S = 30e-6   # settled window of a check run
AGREE_V = 0.010        # largest |27 C check mean - search mean| (review D5)
SEARCH_TEMP_C = 27
CHECK_TEMPS_C = (0, 27, 70)


def dwell_end(k):
    """End of the k-th dwell of a search (k = 0 is the settling dwell at its first code)."""
    return SETTLE_S + k * STEP_S


def dwell_start(k):
    return 0.0 if k == 0 else dwell_end(k - 1)


def check_codes(codes):
    """A search's codes: at least one, each a valid code, strictly rising."""
    if not codes or any(not 0 <= c < CODES for c in codes) or any(b <= a for a, b in zip(codes, codes[1:])):
        raise WaveformError(f"search codes {list(codes)}: need valid codes, strictly rising")
    return list(codes)


def bit_pwl(bit, codes, high=HIGH_V):
    """PWL points (time, volts) of TRIM<bit> while a search steps through `codes`."""
    codes = check_codes(codes)
    level = high if (codes[0] >> bit) & 1 else 0.0
    points = [(0.0, level)]
    for k, code in enumerate(codes[1:], start=1):
        new = high if (code >> bit) & 1 else 0.0
        if new != level:
            t = dwell_start(k)
            points += [(t, level), (t + EDGE_S, new)]
            level = new
    return points


def step_means(time, vout, codes):
    """Mean VOUT over the last WINDOW_S of each dwell: {code: mean}."""
    codes = check_codes(codes)
    return {code: mean_between(time, vout, dwell_end(k) - WINDOW_S, dwell_end(k)) for k, code in enumerate(codes)}


def fine_codes(coarse, target=TARGET_V):
    """Codes strictly between the two coarse codes whose means bracket target (rising code,
    rising mean): the first coarse code at or below target followed by one above it."""
    codes = sorted(coarse)
    for lo, hi in zip(codes, codes[1:]):
        if coarse[lo] <= target < coarse[hi]:
            return list(range(lo + 1, hi))
    return []


def pick_code(means, target=TARGET_V):
    """Code whose mean lies nearest target; on an exact tie the lower code."""
    if not means:
        raise WaveformError("no search means")
    return min(means, key=lambda code: (abs(means[code] - target), code))


def window_error_mv(time, vout, t0, t1, target=TARGET_V):
    """Worst |VOUT - target| over [t0, t1], in mV."""
    low, high = extreme_between(time, vout, t0, t1)
    return 1e3 * max(abs(low - target), abs(high - target))


def check_agrees(search_mean, check_mean, limit=AGREE_V):
    """True where the 27 C check's mean lies within limit of the search's mean at its code."""
    return abs(check_mean - search_mean) <= limit


def worst_check(errors):
    """(temperature, error) of the largest error among {temperature: error}."""
    if not errors:
        raise WaveformError("no check errors")
    return max(errors.items(), key=lambda item: item[1])


def trim_part(search, checks):
    """The procedure. search(codes) -> (time, vout) of a search transient at SEARCH_TEMP_C;
    checks(code, temps) -> {temp: (time, vout)} of the check transients. Returns a dict of
    figures, or raises WaveformError where a run fails or the 27 C check disagrees with the
    search."""
    means = step_means(*search(COARSE), COARSE)
    coarse = dict(means)
    fine = fine_codes(coarse)
    if fine:
        means.update(step_means(*search(fine), fine))
    code = pick_code(means)
    result = {"vout_code0000_v": coarse[0], "vout_code1000_v": coarse[8], "vout_code1111_v": coarse[15],
              "search_steps": len(COARSE) + len(fine), "code": code, "vout_search_v": means[code]}
    errors = {}
    runs = checks(code, CHECK_TEMPS_C)
    if sorted(runs) != sorted(CHECK_TEMPS_C):
        raise WaveformError(f"check runs at {sorted(runs)} C, {list(CHECK_TEMPS_C)} C expected")
    for temp in CHECK_TEMPS_C:
        time, vout = runs[temp]
        errors[temp] = window_error_mv(time, vout, CHECK_FROM_S, CHECK_TO_S)
        result[f"vout_trimmed_{temp}c_v"] = mean_between(time, vout, CHECK_FROM_S, CHECK_TO_S)
        result[f"err_{temp}c_mv"] = errors[temp]
    check_mean = result[f"vout_trimmed_{SEARCH_TEMP_C}c_v"]
    if not check_agrees(means[code], check_mean):
        raise WaveformError(
            f"the {SEARCH_TEMP_C} C check settles at {check_mean:.4f} V, {1e3 * (check_mean - means[code]):+.1f} mV "
            f"from the search's {means[code]:.4f} V at code {code:04b} (at most {1e3 * AGREE_V:g} mV): the search "
            "did not read a settled VOUT")
    result["err_mv"] = worst_check(errors)[1]
    return result


def pwl_text(points):
    return "PWL(" + " ".join(f"{t:.9g} {v:.6g}" for t, v in points) + ")"


def deck(title, header, netlist, root, vdd, temp, trim_lines, stop_s, table):
    """A whole-IP deck: VIN source through 1 kohm (rising from 0 V in 1 us), VOUT starting at
    START_V with the stage nodes on the ladder below it (benches/settled.spice), 100 pF +
    0.2 uA (benches/fixture_ip.spice, benches/load.spice), RANGE strapped through 10 kohm
    to the VIN pin (parallel) at 0.40 V and above, else to GND. The deck's .temp follows the
    header's, so it sets the temperature."""
    parallel = vdd >= 0.40
    return f"""* {title}
.include {header}
.temp {temp}
.include {netlist}
.include {root}/benches/fixture_ip.spice
Vsrc vsrc 0 PWL(0 0 1u {vdd})
.param iload = 0.2u
.include {root}/benches/load.spice
Rrange range {'vinp' if parallel else '0'} 10k
{trim_lines}
.param vset = {START_V}
.param nch = {2 if parallel else 1}
.include {root}/benches/settled.spice
.save v(vout)
.tran 10n {stop_s:.9g}
.control
set wr_singlescale
set wr_vecnames
run
let vo = v(vout)
wrdata {table} vo
quit
.endc
.end
"""


def run_ngspice(workdir, name, text):
    """Write and run one deck; return the path of its table or raise."""
    path = os.path.join(workdir, name + ".sp")
    with open(path, "w") as handle:
        handle.write(text)
    with open(os.path.join(workdir, name + ".log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", path], cwd=workdir, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise WaveformError(f"ngspice failed on {name}.sp (exit {result.returncode}); see {name}.log")
    return os.path.join(workdir, name + ".dat")


def side_by_side(calls):
    """{key: result} of independent calls {key: callable} (each one ngspice run of one
    thread) made at once; the first failure is raised."""
    with ThreadPoolExecutor(max_workers=len(calls)) as pool:
        futures = {key: pool.submit(call) for key, call in calls.items()}
        return {key: future.result() for key, future in futures.items()}


def run_vout(workdir, name, text):
    """(time, vout) of one deck's run."""
    data = read_table(run_ngspice(workdir, name, text))
    return column(data, "time"), column(data, "vo")


def write_spiceinit(workdir, root):
    """ngspice set-up for the kit's compiled models, one thread; includes resolve from the project root."""
    osdi = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {osdi}/{name}.osdi" for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")]
    lines.append(f"setcs sourcepath = ( $sourcepath '{root}' )")
    with open(os.path.join(workdir, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def bench_env(tool):
    """(header, netlist, workdir, vdd, temp) of a command bench run by signoff, or None after
    saying on stderr which variable is missing or bad (`tool` names the script)."""
    try:
        os.environ["PDK_ROOT"]
        return (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"],
                float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]))
    except (KeyError, ValueError) as err:
        print(f"{tool}: run by signoff as a command bench; missing or bad {err}", file=sys.stderr)
        return None


def bench_setup(tool):
    """bench_env's (header, netlist, workdir, vdd, temp) plus the project root (the working
    folder signoff runs a command bench in), with the run folder's .spiceinit written; None
    where bench_env refuses."""
    env = bench_env(tool)
    if env is None:
        return None
    root = os.getcwd()
    write_spiceinit(env[2], root)
    return env + (root,)


def main():
    env = bench_setup("trim.py")
    if env is None:
        return 2
    header, netlist, workdir, vdd, _, root = env
    runs = []

    def search(codes):
        name = "coarse" if not runs else "fine"
        runs.append(name)
        lines = "\n".join(f"Vt{bit} ts{bit} 0 {pwl_text(bit_pwl(bit, codes))}\nRt{bit} ts{bit} trim{bit} 10k"
                          for bit in range(4))
        title = f"trim {name} search at {SEARCH_TEMP_C} C, codes " + " ".join(f"{c:04b}" for c in codes)
        return run_vout(workdir, name, deck(title, header, netlist, root, vdd, SEARCH_TEMP_C, lines,
                                            dwell_end(len(codes) - 1), f"{name}.dat"))

    def check(code, temp):
        strap = "\n".join(f"Rt{bit} trim{bit} {'vout' if (code >> bit) & 1 else '0'} 10k" for bit in range(4))
        name = f"check_{temp}c"
        return run_vout(workdir, name, deck(f"trimmed check at {temp} C, code {code:04b}", header, netlist,
                                            root, vdd, temp, strap, CHECK_TO_S, f"{name}.dat"))

    def checks(code, temps):
        # the three checks are independent runs, made side by side
        return side_by_side({temp: (lambda temp=temp: check(code, temp)) for temp in temps})

    try:
        result = trim_part(search, checks)
    except WaveformError as err:
        print(f"trim.py: {err}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.5g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
