#!/usr/bin/env python3
"""Production trim of velvet-pump's output threshold, and the trimmed-VOUT check.

The procedure (architecture, "Trim procedure"), two transients an instance,
each started from a settled state near the rail (VOUT at START_V, the IP's
inner nodes from the operating point with VIN at 0 V, then VIN rising in
1 us), never from a cold start:

1. Search, at 27 C: the whole IP at the row's VIN with 0.2 uA load settles at
   code 0000 for SETTLE_S, then the code steps upward 0000 -> 1111, one step
   every STEP_S, driven on the TRIM pins by piecewise-linear sources through
   10 kohm with real edges (upward, so that the pump and not the 0.2 uA load
   moves VOUT). The mean VOUT over the last WINDOW_S of each step is that
   code's output; the code whose mean lies nearest TARGET_V is kept.
2. Check, at the row's temperature: the IP with that code strapped (a 1 to
   VOUT, a 0 to GND, each through 10 kohm); err_mv is the worst
   |VOUT - TARGET_V| over the settled window CHECK_FROM_S..CHECK_TO_S.
   Where the row's temperature is the search's (27 C), the check's mean must
   lie within AGREE_V of the chosen code's search mean, or the search did not
   read a settled VOUT and the script fails (review D5).

Run by signoff as a command bench: it reads $SIGNOFF_HEADER (models, corner,
temperature, seed) and $SIGNOFF_NETLIST (the cells), runs ngspice in
$SIGNOFF_DIR and prints "name = value" lines: code, err_mv, the search's
means at codes 0000, 1000 and 1111 (the spread before trim, reported), the
chosen code's search mean and the check run's mean VOUT. It exits non-zero
when a simulation fails, its output is missing or garbled, or the 27 C check
disagrees with the search.
"""

import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waveform import WaveformError, column, extreme_between, mean_between, read_table  # noqa: E402

TARGET_V = 1.10        # the specification's rail
CODES = 16             # TRIM3..TRIM0, TRIM3 the most significant bit
START_V = 1.00         # VOUT's initial condition in both transients: near the rail and below
                       # the middle codes' trips, so the pump (not the shunt) brings VOUT up
SETTLE_S = 20e-6       # at code 0000 before the first step
STEP_S = 6e-6          # one code step
WINDOW_S = 2e-6        # averaged at the end of each step
EDGE_S = 20e-9         # tester edge on a TRIM pin
HIGH_V = 1.10          # tester level for a 1 during the search: the nominal rail
CHECK_TO_S = 50e-6     # check run length, from VOUT = START_V
CHECK_FROM_S = 30e-6   # settled window of the check run
AGREE_V = 0.010        # largest |check mean - search mean| at 27 C (review D5)
SEARCH_TEMP_C = 27.0


def step_start(code):
    """Time at which the search applies `code`."""
    return SETTLE_S + code * STEP_S


def bit_pwl(bit, high=HIGH_V):
    """PWL points (time, volts) of TRIM<bit> while the code counts 0 -> 15."""
    points = [(0.0, 0.0)]
    level = 0.0
    for code in range(1, CODES):
        new = high if (code >> bit) & 1 else 0.0
        if new != level:
            t = step_start(code)
            points += [(t, level), (t + EDGE_S, new)]
            level = new
    return points


def step_means(time, vout):
    """Mean VOUT over the last WINDOW_S of each code's step, codes 0..15."""
    means = []
    for code in range(CODES):
        end = step_start(code + 1)
        means.append(mean_between(time, vout, end - WINDOW_S, end))
    return means


def pick_code(means, target=TARGET_V):
    """Code whose mean lies nearest target; on an exact tie the lower code."""
    if len(means) != CODES:
        raise WaveformError(f"{len(means)} step means, {CODES} expected")
    return min(range(CODES), key=lambda code: (abs(means[code] - target), code))


def window_error_mv(time, vout, t0, t1, target=TARGET_V):
    """Worst |VOUT - target| over [t0, t1], in mV."""
    low, high = extreme_between(time, vout, t0, t1)
    return 1e3 * max(abs(low - target), abs(high - target))


def check_agrees(search_mean, check_mean, limit=AGREE_V):
    """True where the 27 C check's mean lies within limit of the search's mean at its code."""
    return abs(check_mean - search_mean) <= limit


def pwl_text(points):
    return "PWL(" + " ".join(f"{t:.9g} {v:.6g}" for t, v in points) + ")"


def deck(title, header, netlist, root, vdd, temp, trim_lines, stop_s, table):
    """A whole-IP deck: VIN source through 1 kohm (rising from 0 V in 1 us), VOUT starting at
    START_V with the stage nodes on the ladder below it (benches/settled.spice), 100 pF +
    0.2 uA (benches/fixture_ip.spice, benches/load.spice), RANGE strapped through 10 kohm
    to the VIN pin (parallel) at 0.40 V and above, else to GND."""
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
    header, netlist, workdir, vdd, temp, root = env
    try:
        search_lines = "\n".join(
            f"Vt{bit} ts{bit} 0 {pwl_text(bit_pwl(bit))}\nRt{bit} ts{bit} trim{bit} 10k" for bit in range(4))
        table = run_ngspice(workdir, "search", deck(
            "trim search at 27 C", header, netlist, root, vdd, SEARCH_TEMP_C, search_lines,
            step_start(CODES), "search.dat"))
        data = read_table(table)
        means = step_means(column(data, "time"), column(data, "vo"))
        code = pick_code(means)
        strap = "\n".join(
            f"Rt{bit} trim{bit} {'vout' if (code >> bit) & 1 else '0'} 10k" for bit in range(4))
        table = run_ngspice(workdir, "check", deck(
            f"trimmed check, code {code:04b}", header, netlist, root, vdd, temp, strap,
            CHECK_TO_S, "check.dat"))
        data = read_table(table)
        time, vout = column(data, "time"), column(data, "vo")
        err = window_error_mv(time, vout, CHECK_FROM_S, CHECK_TO_S)
        vmean = mean_between(time, vout, CHECK_FROM_S, CHECK_TO_S)
    except WaveformError as err_text:
        print(f"trim.py: {err_text}", file=sys.stderr)
        return 1
    print(f"vout_code0000_v = {means[0]:.5g}")
    print(f"vout_code1000_v = {means[8]:.5g}")
    print(f"vout_code1111_v = {means[15]:.5g}")
    print(f"vout_search_v = {means[code]:.5g}")
    print(f"vout_trimmed_v = {vmean:.5g}")
    if temp == SEARCH_TEMP_C and not check_agrees(means[code], vmean):
        print(f"trim.py: the {temp:g} C check settles at {vmean:.4f} V, {1e3 * (vmean - means[code]):+.1f} mV from "
              f"the search's {means[code]:.4f} V at code {code:04b} (at most {1e3 * AGREE_V:g} mV): the search "
              "did not read a settled VOUT", file=sys.stderr)
        return 1
    print(f"code = {code}")
    print(f"err_mv = {err:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
