#!/usr/bin/env python3
"""The model bench: velvet-pump's behavioural model, its parameters from block
simulations at the row's corner, and its VOUT against the transistors'.

The model (model/velvet_pump.sv, Icarus) is the Dickson form with a switch drop,
fed through the rectifier's 1 kohm and bounded by the limiter:

    VIN_pin = VIN - R_src ((N + 1) I_out + I_clk)
    V_sw    = V_sw0 + R_sw I_out
    Dickson = VIN_pin + N (VIN_pin / (1 + alpha) - V_sw) - N I_out / (2 f C)
    VOUT    = min(Dickson, V_lim)

Its parameters, each from this corner's netlist or block runs (never from the
whole-IP run it is compared with):

- N, C, alpha: read from the pump core's netlist in $SIGNOFF_NETLIST (the extracted
  vp_pump_core where the core is drawn). The stage nodes are the nodes with a
  pump capacitor (cap_cmim) to a clock phase P1 or P2, at least half the largest
  such capacitance (the aux stage's smaller capacitors are left out); N is half
  their number (two branches a stage). C is one branch's pump capacitance, its
  cap_cmim at this corner measured by a short ramp run (deck "cap"). alpha is the
  mean over the stage nodes of their stray over their pump capacitance: every
  capacitor of the netlist at the node to anything but its own clock (wiring and
  coupling), plus the zero-bias junctions of the diffusions on the node (their
  area and perimeter in the netlist, the kit's lv densities) and the gate oxide of
  the gates on it (W L at the kit's lv oxide). The clock phases' own stray (the
  bottom plates and the phase wiring to the substrate) loads the driver, not the
  pumped node: it is printed as alpha_bp and counted in I_clk by the block run.
- f, I_clk, V_sw0, R_sw: two block runs (decks "pump_070" and "pump_110"): vp_osc,
  vp_clkdrv, vp_levelshift and vp_pump_core wired as in the top level (its VIN
  decoupling and wire loads), in series, from the row's VIN through 1 kohm, the
  core's output held by a source through 1 kohm at V_HOLDS (0.70 and 1.10 V: a
  larger and a smaller current than the row's 1 uA), from the settled ladder of
  benches/settled.spice. Over each late window: f from the oscillator's output,
  the current that the core delivers there (I_out, through a 0 V source at its
  VOUT pin: the known current), VIN_pin and VOUT. A held output settles in about
  20 us, where one on 100 pF still moves at 80 us (docs/design-notes.md). I_clk
  is the input current in excess of the pump's own (N + 1) I_out: I_in - (N + 1)
  I_out, where I_in = (VIN - VIN_pin) / R_src. At each hold the Dickson form is
  solved for the switch drop,
      V_sw = VIN_pin / (1 + alpha) - (VOUT - VIN_pin) / N - I_out / (2 f C),
  and the line through the two points gives V_sw0 and R_sw (review E6: a drop
  solved at the very point the model is compared at proves nothing). f and I_clk
  are the two runs' means. The bench prints the fit points; the row's point (the
  whole IP at 1 uA on 100 pF) is none of them.
- V_lim: vp_monitor and vp_limiter alone at code 1000 (benches/iq_copy.spice, deck
  "trip"), their supply at 0.25 V from the operating point for 40 us, then ramped at
  2 mV/us: VOUT where DET crosses half of VOUT going up (the criterion of
  benches/threshold.sp, which powers up to 1.00 V first).

The transistors (deck "ip"): the whole IP, series, the row's VIN, 100 pF and 1 uA,
code 1000, from the settled ladder (as benches/low_range.sp), VOUT averaged over
50-60 us (60 us: an 80 us run takes 21.6 minutes at ff_hot, whose clock is 6 MHz).
err_pct = 100 |VOUT_model - VOUT_t| / VOUT_t.

The block runs, the trip run and the whole-IP run are independent: they run side by
side, one ngspice thread each (the pump capacitor's short run first).

Run by signoff as a command bench: it reads $SIGNOFF_HEADER, $SIGNOFF_NETLIST,
$SIGNOFF_DIR, $SIGNOFF_VDD and $SIGNOFF_TEMP, writes its own .spiceinit, runs
ngspice -b and Icarus, prints "name = value" lines and exits non-zero when any
simulation or the model fails or a figure is missing or garbled.
"""

import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waveform import (WaveformError, column, mean_between, read_table,  # noqa: E402
                      rising_edges)
from trim import bench_setup, run_ngspice, side_by_side  # noqa: E402

R_SRC = 1e3            # the rectifier's source resistance (specification)
I_LOAD = 1e-6          # the row's load
V_SET = 1.00           # VOUT's settled start in the whole-IP run: between the pump's level and the
                       # limiter's at tt, so the run settles within its 60 us (from 0.80 V it still
                       # rose 3.6 mV/us at 50-60 us with the switched-body core)
V_HOLDS = (0.70, 1.10) # the block runs' held outputs: more and less current than the row's
MIN_SPAN_A = 0.2e-6    # the fit's two currents at least this far apart
STOP_S = 60e-6         # whole-IP run, from the settled start
WIN_FROM_S = 50e-6     # its late window, averaged
WIN_TO_S = 60e-6
EARLY_FROM_S = 30e-6   # an earlier window: which way VOUT still moves
EARLY_TO_S = 40e-6
BLOCK_STOP_S = 30e-6   # block run with the held output
BLOCK_FROM_S = 20e-6   # its window (I_out within 0.5 % of its 36-40 us value at tt)
BLOCK_EARLY_FROM_S = 10e-6   # the window before: how far I_out still moves
TRIP_HOLD_V = 0.25     # monitor supply from the operating point here, held, then ramped: below the trip
                       # at every corner
TRIP_HOLD_S = 40e-6
TRIP_RATE = 2e3        # V/s: 2 mV/us, as benches/threshold.sp
TRIP_TOP_V = 1.30
TRIP_STEP_S = 20e-9
CLOCKS = ("p1", "p2")  # the core's clock pins

# Kit lv MOS capacitance densities, typed in from the kit's PSP parameters
# ($PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_parm.lib: cjorbot,
# cjorsti; toxo with epsroxo 3.9), nominal values: zero-bias junction bottom (F/m2)
# and sidewall (F/m), and gate oxide (F/m2).
EPS0 = 8.854e-12
KIT_MOS = {
    "sg13_lv_nmos": {"cj": 0.97636e-3, "cjsw": 2.5279e-11, "cox": 3.9 * EPS0 / 2.2404e-9},
    "sg13_lv_pmos": {"cj": 0.86306e-3, "cjsw": None, "cox": 3.9 * EPS0 / 1.9704e-9},
}

MODEL_SV = "model/velvet_pump.sv"
MODEL_TOP = "velvet_pump_model"
MODEL_KEYS = ("vin_pin_v", "dickson_v", "v_lim_v", "vout_v", "i_in_a")


class ModelError(Exception):
    """A figure of the model bench cannot be made."""


# ---------------------------------------------------------------- netlist reading

_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
           "p": 1e-12, "f": 1e-15, "a": 1e-18}
_NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$")


def spice_number(text):
    """A SPICE number with its scale suffix ('57.7u', '2.78e-13', '1meg'), or ModelError."""
    match = _NUMBER.match(text.strip().lower())
    if not match:
        raise ModelError(f"not a SPICE number: {text!r}")
    value = float(match.group(1)) * _SUFFIX.get(match.group(2) or "", 1.0)
    if not math.isfinite(value):
        raise ModelError(f"not a finite number: {text!r}")
    return value


def subckt_lines(text, name):
    """The logical lines (continuations joined, comments dropped) of subcircuit `name`."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise ModelError("netlist starts with a continuation line")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    body, inside = [], False
    for line in lines:
        words = line.lower().split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == name.lower():
            if inside or body:
                raise ModelError(f"subcircuit {name} defined twice")
            inside = True
            body.append(line)
        elif inside:
            body.append(line)
            if words[0] == ".ends":
                inside = False
    if not body:
        raise ModelError(f"no subcircuit {name} in the netlist")
    if inside:
        raise ModelError(f"subcircuit {name} has no .ends")
    return body


def _params(words):
    """name=value pairs of an instance line, values as numbers."""
    params = {}
    for word in words:
        if "=" in word:
            key, _, val = word.partition("=")
            params[key.lower()] = val
    return params


def read_core(text, name="vp_pump_core"):
    """The capacitors and MOS devices of subcircuit `name`.

    Returns {"caps": [(plus, minus, w, l, m)] (cap_cmim, metres), "cs": [(a, b, farad)]
    (plain capacitors), "mos": [(model, d, g, s, w, l, ad, as, pd, ps, ng)]}. A device
    that lacks a size is refused, and so is any other element (a subcircuit such as the schematic's vp_stage, a
    resistor) is refused: the bench reads the flat extracted core."""
    lines = subckt_lines(text, name)
    caps, cs, mos = [], [], []
    for line in lines[1:-1]:
        words = line.split()
        kind = words[0][0].lower()
        nodes = [w.lower() for w in words[1:] if "=" not in w]
        params = _params(words[1:])
        try:
            if kind == "c":
                if len(nodes) < 3:
                    raise ModelError(f"capacitor line too short: {line}")
                cs.append((nodes[0], nodes[1], spice_number(nodes[2])))
            elif kind == "x" and nodes and nodes[-1] == "cap_cmim":
                if len(nodes) != 3:
                    raise ModelError(f"cap_cmim with {len(nodes) - 1} nodes: {line}")
                caps.append((nodes[0], nodes[1], spice_number(params["w"]), spice_number(params["l"]),
                             spice_number(params.get("m", "1"))))
            elif kind == "x" and nodes and nodes[-1] in KIT_MOS:
                if len(nodes) != 5:
                    raise ModelError(f"MOS with {len(nodes) - 1} nodes: {line}")
                ng = spice_number(params.get("ng", "1"))
                w, l = spice_number(params["w"]), spice_number(params["l"])
                area = {k: spice_number(params[k]) if k in params else None for k in ("ad", "as", "pd", "ps")}
                mos.append((nodes[4], nodes[0], nodes[1], nodes[2], w, l, area["ad"], area["as"],
                            area["pd"], area["ps"], ng))
            else:
                raise ModelError(f"not a flat core of cap_cmim, lv MOS and capacitors: {line}")
        except KeyError as err:
            raise ModelError(f"no {err} on: {line}") from err
    if not caps:
        raise ModelError(f"no cap_cmim in {name}")
    return {"caps": caps, "cs": cs, "mos": mos}


def stage_nodes(core, clocks=CLOCKS):
    """{node: (clock, cap_area_m2)} of the pump's stage nodes: nodes with cap_cmim to a clock,
    at least half the largest such area (the aux stage's smaller capacitors are left out)."""
    area = {}
    for plus, minus, w, l, m in core["caps"]:
        for node, other in ((plus, minus), (minus, plus)):
            if other in clocks and node not in clocks:
                key = (node, other)
                area[key] = area.get(key, 0.0) + w * l * m
    if not area:
        raise ModelError("no pump capacitor reaches a clock phase")
    largest = max(area.values())
    nodes = {}
    for (node, clock), a in area.items():
        if a >= 0.5 * largest:
            if node in nodes:
                raise ModelError(f"stage node {node} has pump capacitors on both phases")
            nodes[node] = (clock, a)
    return nodes


def stage_count(nodes):
    """N: two branches (two stage nodes, one on each phase) a stage."""
    per_clock = {}
    for clock, _ in nodes.values():
        per_clock[clock] = per_clock.get(clock, 0) + 1
    counts = sorted(per_clock.values())
    if len(nodes) % 2 or len(counts) != 2 or counts[0] != counts[1]:
        raise ModelError(f"stage nodes are not branch pairs on the two phases: {sorted(nodes)}")
    return len(nodes) // 2


def device_stray(core, node):
    """Zero-bias junction and gate-oxide capacitance of the MOS terminals on `node`, F."""
    total = 0.0
    for model, d, g, s, w, l, ad, as_, pd, ps, ng in core["mos"]:
        kit = KIT_MOS[model]
        for term, area, perim in ((d, ad, pd), (s, as_, ps)):
            if term == node:
                if area is None:
                    raise ModelError(f"a {model} on {node} has no junction area in the netlist")
                total += kit["cj"] * area
                if kit["cjsw"] is not None and perim is not None:
                    total += kit["cjsw"] * perim
        if g == node:
            total += kit["cox"] * w * l
    return total


def stray_ratio(core, nodes, c_of_area):
    """alpha per stage node: (netlist capacitors to anything but its own clock + device
    stray) / (its pump capacitance + netlist capacitors to its own clock).
    c_of_area(area_m2) gives a pump capacitor's value at this corner."""
    ratios = {}
    for node, (clock, area) in nodes.items():
        pump = c_of_area(area)
        stray = device_stray(core, node)
        for a, b, c in core["cs"]:
            if node in (a, b) and a != b:
                other = b if a == node else a
                if other == clock:
                    pump += c
                else:
                    stray += c
        ratios[node] = stray / pump
    return ratios


def clock_stray(core, clocks=CLOCKS):
    """Capacitance of the clock phases to everything but the pump's top plates, F (each phase)."""
    tops = {p for p, m, *_ in core["caps"]} | {m for p, m, *_ in core["caps"]}
    out = {}
    for clock in clocks:
        out[clock] = sum(c for a, b, c in core["cs"]
                         if clock in (a, b) and (b if a == clock else a) not in tops)
    return out


# ---------------------------------------------------------------- block-run arithmetic

def frequency(time, osc, level, t0, t1):
    """Clock frequency from the rising crossings of `level` inside [t0, t1]:
    (edges - 1) / (last - first). Fewer than three edges is an error."""
    edges = [t for t in rising_edges(time, osc, level) if t0 <= t <= t1]
    if len(edges) < 3:
        raise ModelError(f"{len(edges)} clock edges in {t0 * 1e6:g}-{t1 * 1e6:g} us: no clock")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def clock_draw(vin, vin_pin, n, i_out, r_src=R_SRC):
    """Input current beyond the pump's (N + 1) I_out: I_in - (N + 1) I_out."""
    return (vin - vin_pin) / r_src - (n + 1) * i_out


def solve_v_sw(vout, i_out, vin_pin, n, alpha, f, c):
    """The Dickson form solved for the switch drop at one (VOUT, I_out) point."""
    if n < 1 or f <= 0 or c <= 0:
        raise ModelError(f"no switch drop from N {n}, f {f}, C {c}")
    return vin_pin / (1 + alpha) - (vout - vin_pin) / n - i_out / (2 * f * c)


def fit_switch_drop(points):
    """(V_sw0, R_sw) of the line through two (I_out, V_sw) points; the currents must lie
    MIN_SPAN_A apart."""
    if len(points) != 2:
        raise ModelError(f"{len(points)} switch-drop points, two expected")
    (i1, v1), (i2, v2) = points
    if abs(i1 - i2) < MIN_SPAN_A:
        raise ModelError(f"the block runs' currents {i1 * 1e6:.3g} and {i2 * 1e6:.3g} uA lie too close "
                         "for a switch-drop line")
    r_sw = (v1 - v2) / (i1 - i2)
    return v1 - r_sw * i1, r_sw


def dickson(vin, n, alpha, f, c, v_sw0, i_clk, i_out, r_src=R_SRC, r_sw=0.0):
    """The model's equations in Python (series), for the tests' cross-check of the SV model."""
    vin_pin = vin - r_src * ((n + 1) * i_out + i_clk)
    v_sw = v_sw0 + r_sw * i_out
    return vin_pin + n * (vin_pin / (1 + alpha) - v_sw) - n * i_out / (2 * f * c)


def err_pct(model, transistors):
    """100 |model - transistors| / transistors; transistors must be positive."""
    if not transistors > 0:
        raise ModelError(f"transistor VOUT {transistors!r} V: no error ratio")
    return 100.0 * abs(model - transistors) / transistors


def parse_figures(text, keys):
    """{key: float} from 'name = value' lines; every key once, each a finite number."""
    found = {}
    for line in text.splitlines():
        if " = " not in line:
            continue
        name, _, value = line.partition(" = ")
        name = name.strip()
        if name in keys:
            if name in found:
                raise ModelError(f"{name} printed twice")
            try:
                number = float(value.strip())
            except ValueError as err:
                raise ModelError(f"{name} is not a number: {value.strip()!r}") from err
            if not math.isfinite(number):
                raise ModelError(f"{name} is {value.strip()}")
            found[name] = number
    missing = [k for k in keys if k not in found]
    if missing:
        raise ModelError(f"missing from the output: {', '.join(missing)}")
    return found


def write_params(path, params):
    with open(path, "w") as handle:
        handle.write("# velvet_pump model parameters, written by tools/model.py\n")
        for name, value in params.items():
            handle.write(f"{name} = {value:.9g}\n")


def run_model(workdir, root, param_path):
    """Compile and run the SV model in Icarus; return its printed figures."""
    vvp = os.path.join(workdir, "velvet_pump_model.vvp")
    for cmd in (["iverilog", "-g2012", "-s", MODEL_TOP, "-o", vvp, os.path.join(root, MODEL_SV)],
                ["vvp", "-n", vvp, f"+params={param_path}"]):
        try:
            result = subprocess.run(cmd, cwd=workdir, capture_output=True, text=True)
        except OSError as err:
            raise ModelError(f"cannot run {cmd[0]}: {err}") from err
        with open(os.path.join(workdir, "model.log"), "a") as log:
            log.write("$ " + " ".join(cmd) + "\n" + result.stdout + result.stderr)
        if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
            raise ModelError(f"{cmd[0]} failed (exit {result.returncode}): "
                             f"{(result.stdout + result.stderr).strip()[-400:]}")
    figures = parse_figures(result.stdout, MODEL_KEYS)
    if "set_by = limiter" in result.stdout:
        figures["limited"] = 1.0
    elif "set_by = dickson" in result.stdout:
        figures["limited"] = 0.0
    else:
        raise ModelError("the model did not say which term set VOUT")
    return figures


# ---------------------------------------------------------------- decks

def _head(title, header, netlist, temp):
    return f"* {title}\n.include {header}\n.temp {temp}\n.include {netlist}\n"


def _control(table, vectors):
    return f""".control
set wr_singlescale
set wr_vecnames
run
wrdata {table} {' '.join(vectors)}
quit
.endc
.end
"""


def cap_deck(header, netlist, temp, sizes):
    """One cap_cmim of each (w, l) ramped 0 -> 1 V in 1 us: C = its current."""
    lines = [_head("model: pump capacitor at this corner", header, netlist, temp)]
    vectors = []
    for k, (w, l) in enumerate(sizes):
        lines.append(f"Vc{k} n{k} 0 PWL(0 0 1u 1)\nXc{k} n{k} 0 cap_cmim w={w:.6g} l={l:.6g}\n")
        vectors.append(f"i(vc{k})")
    lines.append(".tran 10n 1u\n")
    return "".join(lines) + _control("cap.dat", vectors)


def settled_ic(root, prefix):
    """benches/settled.spice's ladder with the core instance at `prefix` instead of xvp.xcore."""
    with open(os.path.join(root, "benches", "settled.spice")) as handle:
        text = handle.read()
    if "xvp.xcore." not in text:
        raise ModelError("benches/settled.spice no longer names xvp.xcore")
    return text.replace("xvp.xcore.", prefix)


def pump_deck(header, netlist, root, vdd, temp, v_hold, table):
    """vp_osc + vp_clkdrv + vp_levelshift + vp_pump_core as wired in netlist/velvet_pump.spice
    (without the monitor and limiter), series, VIN through 1 kohm, VOUT held at v_hold
    through 1 kohm; the core's output current through Vcout."""
    return _head("model: oscillator, driver, level shifter and core in series", header, netlist, temp) + f"""\
Vsrc   vsrc 0 PWL(0 0 1u {vdd})
Rsrc   vsrc vinp 1k
* the top level's VIN decoupling and wire loads (netlist/velvet_pump.spice)
XCdec1 vinp 0 cap_cmim w=129u l=129u
XCdec2 vinp 0 cap_cmim w=129u l=129u
XCdec3 vinp 0 cap_cmim w=129u l=129u
XCdec4 vinp 0 cap_cmim w=129u l=129u
XCmos1 0 vinp 0 0 sg13_lv_pmos w=1500u l=10u ng=150
XCmos2 0 vinp 0 0 sg13_lv_pmos w=1500u l=10u ng=150
XCmos3 0 vinp 0 0 sg13_lv_pmos w=1500u l=10u ng=150
XCmos4 0 vinp 0 0 sg13_lv_pmos w=1500u l=10u ng=150
* 0 V sources: each block's supply current, and the core's output current
Vosc   vinp vosc 0
Vdrv   vinp vdrv 0
Vls    vinp vls 0
Vcin   vinp vcin 0
Xosc   vosc 0 range osc vp_osc
Xdrv   vdrv 0 osc p1 p2 vp_clkdrv
Xls    vls vout 0 range serh parh vp_levelshift
Xcore  vcin vcore 0 p1 p2 serh parh vp_pump_core
Vcout  vcore vout 0
XwOSC  osc  0 cparasitic c=10f
XwSER  serh 0 cparasitic c=20f
XwPAR  parh 0 cparasitic c=20f
XwP1   p1   0 cparasitic c=60f
XwP2   p2   0 cparasitic c=60f
Rrange range 0 10k
Rhold  vout hold 1k
Vhold  hold 0 {v_hold}
.param vset = {v_hold}
.param nch = 1
{settled_ic(root, 'xcore.')}
.save v(vinp) v(vout) v(osc) i(vosc) i(vdrv) i(vls) i(vcin) i(vcout)
.tran 10n {BLOCK_STOP_S:.9g}
""" + _control(table, ["v(vinp)", "v(vout)", "v(osc)", "i(vosc)", "i(vdrv)", "i(vls)", "i(vcin)",
                             "i(vcout)"])


def block_name(v_hold):
    """Name of the block run held at v_hold: pump_070 for 0.70 V."""
    return f"pump_{round(v_hold * 100):03d}"


def trip_deck(header, netlist, root, temp):
    """vp_monitor + vp_limiter alone at code 1000 (benches/iq_copy.spice), supply at the hold
    level from the operating point (no power-up edge: at ss 0 C a 25 mV/us power-up through
    the monitor's 6 fF feed-forward left DET high up to 0.77 V), then ramped at 2 mV/us."""
    ramp_end = TRIP_HOLD_S + (TRIP_TOP_V - TRIP_HOLD_V) / TRIP_RATE
    return _head("model: monitor and limiter trip at code 1000", header, netlist, temp) + f"""\
.include {root}/benches/iq_copy.spice
Vsup  vsup 0 PWL(0 {TRIP_HOLD_V} {TRIP_HOLD_S:.9g} {TRIP_HOLD_V} {ramp_end:.9g} {TRIP_TOP_V})
Xc    vsup det iq_copy b3=1 b2=0 b1=0 b0=0
.save v(xc.vo) v(det)
.tran {TRIP_STEP_S:.9g} {ramp_end:.9g}
""" + _control("trip.dat", ["v(xc.vo)", "v(det)"])


def ip_deck(header, netlist, root, vdd, temp):
    """The whole IP as benches/low_range.sp, at 1 uA."""
    return _head("model: the whole IP, series, 1 uA, code 1000", header, netlist, temp) + f"""\
.include {root}/benches/fixture_ip.spice
.include {root}/benches/code1000.spice
Vsrc   vsrc 0 PWL(0 0 1u {vdd})
Rrange range 0 10k
.param iload = {I_LOAD}
.include {root}/benches/load.spice
.param vset = {V_SET}
.param nch = 1
.include {root}/benches/settled.spice
.save v(vout) v(vinp) v(xvp.osc)
.tran 10n {STOP_S:.9g}
""" + _control("ip.dat", ["v(vout)", "v(vinp)", "v(xvp.osc)"])


def det_crossings(time, vo, det, t0):
    """DET's state at t0 (True: above VOUT / 2) and every crossing of VOUT / 2 after it,
    as (VOUT at the crossing, True for a rise)."""
    above = [d - v / 2 for v, d in zip(vo, det)]
    start = next((i for i, t in enumerate(time) if t >= t0), None)
    if start is None:
        raise ModelError("the trip run ends before its ramp")
    crossings = []
    for i in range(start + 1, len(time)):
        if (above[i - 1] > 0) != (above[i] > 0):
            x = -above[i - 1] / (above[i] - above[i - 1])
            crossings.append((vo[i - 1] + x * (vo[i] - vo[i - 1]), above[i] > 0))
    return above[start] > 0, vo[start], crossings


def trip_voltage(time, vo, det, t0):
    """VOUT where DET first crosses VOUT / 2 going up after t0. An error where DET is
    already high at t0 (the limiter is on below its trip: one V_lim cannot describe it;
    the message gives DET's bands over the ramp) or never rises."""
    high, v0, crossings = det_crossings(time, vo, det, t0)
    if high:
        bands, state, edge = [], True, v0
        for v, rise in crossings:
            bands.append(f"{'high' if state else 'low'} {edge:.3f}-{v:.3f} V")
            state, edge = rise, v
        bands.append(f"{'high' if state else 'low'} {edge:.3f}-{vo[-1]:.3f} V")
        raise ModelError(f"DET is high at the hold ({v0:.3f} V), below the trip: the limiter shunts there, "
                         f"and one V_lim cannot describe it; DET over the ramp: {', '.join(bands)}")
    for v, rise in crossings:
        if rise:
            return v
    raise ModelError(f"DET never rises up to {vo[-1]:.3f} V")


# ---------------------------------------------------------------- the bench

def main():
    env = bench_setup("model.py")
    if env is None:
        return 2
    header, netlist, workdir, vdd, temp, root = env
    try:
        with open(netlist) as handle:
            core = read_core(handle.read())
        nodes = stage_nodes(core)
        n = stage_count(nodes)
        # the pump capacitors at this corner
        sizes = sorted({(w, l) for p, m, w, l, _ in core["caps"]
                        if (p in nodes and m in CLOCKS) or (m in nodes and p in CLOCKS)})
        data = read_table(run_ngspice(workdir, "cap", cap_deck(header, netlist, temp, sizes)))
        per_area = []
        for k, (w, l) in enumerate(sizes):
            i_cap = mean_between(column(data, "time"), column(data, f"i(vc{k})"), 0.2e-6, 0.8e-6)
            per_area.append(abs(i_cap) * 1e-6 / (w * l))   # 1 V/us ramp: C = |I| x 1 us
        if max(per_area) > 1.05 * min(per_area):
            raise ModelError(f"pump capacitor sizes give different F/m2: {per_area}")
        density = sum(per_area) / len(per_area)
        areas = {a for _, a in nodes.values()}
        if max(areas) > 1.001 * min(areas):
            raise ModelError(f"stage pump capacitors differ: {sorted(areas)} m2")
        c_pump = density * min(areas)
        ratios = stray_ratio(core, nodes, lambda a: density * a)
        alpha = sum(ratios.values()) / len(ratios)
        bp = clock_stray(core)
        alpha_bp = sum(bp.values()) / (density * sum(a for _, a in nodes.values()))

        # the simulations that remain are independent: the two block runs, the monitor's trip
        # and the whole IP run side by side, one ngspice thread each
        decks = {block_name(v): pump_deck(header, netlist, root, vdd, temp, v, f"{block_name(v)}.dat")
                 for v in V_HOLDS}
        decks["trip"] = trip_deck(header, netlist, root, temp)
        decks["ip"] = ip_deck(header, netlist, root, vdd, temp)
        tables = side_by_side({name: (lambda name=name, text=text: run_ngspice(workdir, name, text))
                               for name, text in decks.items()})

        # block runs at two held outputs: f, I_clk, and the switch drop's line
        blocks = []
        for v_hold in V_HOLDS:
            data = read_table(tables[block_name(v_hold)])
            t = column(data, "time")
            win = (BLOCK_FROM_S, BLOCK_STOP_S)
            b = {"vpin": mean_between(t, column(data, "v(vinp)"), *win),
                 "vout": mean_between(t, column(data, "v(vout)"), *win),
                 "iout": mean_between(t, column(data, "i(vcout)"), *win),
                 "iout_early": mean_between(t, column(data, "i(vcout)"), BLOCK_EARLY_FROM_S, BLOCK_FROM_S),
                 "i": {k: mean_between(t, column(data, f"i(v{k})"), *win) for k in ("osc", "drv", "ls", "cin")}}
            b["f"] = frequency(t, column(data, "v(osc)"), b["vpin"] / 2, *win)
            b["i_clk"] = clock_draw(vdd, b["vpin"], n, b["iout"])
            b["v_sw"] = solve_v_sw(b["vout"], b["iout"], b["vpin"], n, alpha, b["f"], c_pump)
            blocks.append(b)
        v_sw0, r_sw = fit_switch_drop([(b["iout"], b["v_sw"]) for b in blocks])
        f_clk = sum(b["f"] for b in blocks) / len(blocks)
        i_clk = sum(b["i_clk"] for b in blocks) / len(blocks)

        # monitor and limiter: the trip at code 1000
        data = read_table(tables["trip"])
        v_lim = trip_voltage(column(data, "time"), column(data, "v(xc.vo)"), column(data, "v(det)"),
                             TRIP_HOLD_S)

        # the model
        params = {"vin_v": vdd, "r_src_ohm": R_SRC, "n_stages": n, "parallel": 0, "alpha": alpha,
                  "f_hz": f_clk, "c_f": c_pump, "v_sw0_v": v_sw0, "r_sw_ohm": r_sw, "i_clk_a": i_clk,
                  "v_lim_v": v_lim, "i_out_a": I_LOAD}
        param_path = os.path.join(workdir, "model.params")
        write_params(param_path, params)
        model = run_model(workdir, root, param_path)

        # the transistors
        data = read_table(tables["ip"])
        t = column(data, "time")
        vout_t = mean_between(t, column(data, "v(vout)"), WIN_FROM_S, WIN_TO_S)
        vout_t_early = mean_between(t, column(data, "v(vout)"), EARLY_FROM_S, EARLY_TO_S)
        vpin_t = mean_between(t, column(data, "v(vinp)"), WIN_FROM_S, WIN_TO_S)
        err = err_pct(model["vout_v"], vout_t)
    except (WaveformError, ModelError, OSError) as err_text:
        print(f"model.py: {err_text}", file=sys.stderr)
        return 1
    slope = 1e3 / ((WIN_FROM_S + WIN_TO_S - EARLY_FROM_S - EARLY_TO_S) / 2 * 1e6)
    print(f"n_stages = {n}")
    print(f"alpha = {alpha:.5g}")
    print(f"alpha_bp = {alpha_bp:.5g}")
    print(f"c_pf = {c_pump * 1e12:.5g}")
    print(f"fclk_mhz = {f_clk / 1e6:.5g}")
    print(f"v_sw0_mv = {v_sw0 * 1e3:.5g}")
    print(f"r_sw_kohm = {r_sw * 1e-3:.5g}")
    print(f"v_sw_row_mv = {(v_sw0 + r_sw * I_LOAD) * 1e3:.5g}")
    print(f"i_clk_ua = {i_clk * 1e6:.5g}")
    for b, v_hold in zip(blocks, V_HOLDS):
        tag = block_name(v_hold).replace("pump_", "fit")
        print(f"{tag}_vout_v = {b['vout']:.5g}")
        print(f"{tag}_iout_ua = {b['iout'] * 1e6:.5g}")
        print(f"{tag}_iout_early_ua = {b['iout_early'] * 1e6:.5g}")
        print(f"{tag}_vin_pin_v = {b['vpin']:.5g}")
        print(f"{tag}_fclk_mhz = {b['f'] / 1e6:.5g}")
        print(f"{tag}_v_sw_mv = {b['v_sw'] * 1e3:.5g}")
        for k, v in b["i"].items():
            print(f"{tag}_i{k}_ua = {v * 1e6:.5g}")
    print(f"v_lim_v = {v_lim:.5g}")
    print(f"vin_pin_model_v = {model['vin_pin_v']:.5g}")
    print(f"dickson_v = {model['dickson_v']:.5g}")
    print(f"set_by_limiter = {int(model['limited'])}")
    print(f"vin_pin_t_v = {vpin_t:.5g}")
    print(f"dvdt_t_mv_us = {(vout_t - vout_t_early) * slope:.4g}")
    print(f"vout_model_v = {model['vout_v']:.5g}")
    print(f"vout_t_v = {vout_t:.5g}")
    print(f"err_pct = {err:.4g}")
    print(f"model.py: VOUT set by the {'limiter' if model['limited'] else 'Dickson'} term", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
