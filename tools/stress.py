#!/usr/bin/env python3
"""Largest voltage across any two terminals of any MOS device in a transient.

sg13_lv devices take at most 1.5 V between any two terminals (gate-source,
gate-drain, drain-source, and each to the body), PMOS as well as NMOS. This
script flattens the deck that ran (following its .include lines, as ngspice
does, from the run folder and then the project root), finds every
sg13_lv_nmos / sg13_lv_pmos instance, and reads the node voltages that the
bench wrote with `wrdata TABLE all`, one table or several (--tables, names
in the run folder: one a run of the deck). For each device and each of its
six terminal pairs it takes the largest |V(a) - V(b)| over every table, and
prints:

    vstress_v = <the largest of them>
    stress_device: <instance path> <pair> (a line for the log, not a figure)

Run as a bench's post step it reads $SIGNOFF_DIR/run.sp and the tables.
A deck with no device, a net missing from the table, or a garbled table is
an error (exit 1): a check that cannot run never reads as a pass.
"""

import argparse
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waveform import WaveformError, read_table  # noqa: E402

MOS = {"sg13_lv_nmos", "sg13_lv_pmos"}
TERMINALS = ("d", "g", "s", "b")
GLOBAL = {"0", "gnd!"}


class StressError(Exception):
    pass


def logical_lines(path, search):
    """Lines of a SPICE file with continuations joined and comments dropped; includes followed."""
    try:
        with open(path) as handle:
            raw = handle.read().splitlines()
    except OSError as err:
        raise StressError(f"cannot read {path}: {err}") from err
    lines = []
    for line in raw[1:] if search.get("first", True) and path == search["deck"] else raw:
        stripped = line.split(";")[0].strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    out = []
    in_control = False
    for line in lines:
        low = line.lower()
        if low.startswith(".control"):
            in_control = True
        elif low.startswith(".endc"):
            in_control = False
        elif in_control:
            continue
        elif low.startswith(".include") or low.startswith(".inc "):
            name = line.split(None, 1)[1].strip().strip("'\"")
            out += logical_lines(resolve(name, path, search["roots"]), search)
        else:
            out.append(line)
    return out


def resolve(name, parent, roots):
    for base in [os.path.dirname(parent)] + list(roots):
        candidate = os.path.join(base, name)
        if os.path.isfile(candidate):
            return candidate
    raise StressError(f"include {name} not found beside {parent} or under {roots}")


def parse(lines):
    """Top-level instance lines and {subckt: (ports, body lines)}."""
    subckts, top, stack = {}, [], []
    for line in lines:
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            ports = [w.lower() for w in words[2:] if "=" not in w and w.lower() != "params:"]
            stack.append((words[1].lower(), ports, []))
        elif key == ".ends":
            name, ports, body = stack.pop()
            subckts[name] = (ports, body)
        elif key.startswith(".") :
            continue
        elif stack:
            stack[-1][2].append(line)
        else:
            top.append(line)
    return top, subckts


def instance(line):
    """(name, nodes, model) of an X or M line; params dropped."""
    words = [w for w in re.sub(r"\s*=\s*", "=", line).split() if "=" not in w]
    return words[0].lower(), [w.lower() for w in words[1:-1]], words[-1].lower()


def devices(lines, subckts, prefix="", mapping=None):
    """Yield (path, model, {terminal: net}) for every MOS device, flattened."""
    mapping = mapping or {}
    for line in lines:
        if line[0].lower() not in "xm":
            continue
        name, nodes, model = instance(line)
        path = prefix + name
        nets = [n if n in GLOBAL else mapping.get(n, prefix + n) for n in nodes]
        if model in MOS:
            if len(nets) != 4:
                raise StressError(f"{path}: {len(nets)} terminals for {model}")
            yield path, model, dict(zip(TERMINALS, nets))
        elif model in subckts:
            ports, body = subckts[model]
            if len(ports) != len(nets):
                raise StressError(f"{path}: {len(nets)} nodes for {model} with {len(ports)} ports")
            yield from devices(body, subckts, path + ".", dict(zip(ports, nets)))


def read_all(path):
    """{vector: values} from `wrdata ... all` (repeated time columns allowed if equal)."""
    try:
        table = read_table(path, equal_repeats=True)
    except WaveformError as err:
        raise StressError(str(err)) from err
    return {name.lower(): values for name, values in table.items()}


def worst(devs, table):
    """(volts, path, pair) of the largest terminal-pair voltage."""
    best = (-1.0, "", "")
    count = 0
    for path, _model, nets in devs:
        count += 1
        waves = {}
        for terminal, net in nets.items():
            if net in GLOBAL:
                waves[terminal] = None
            elif net in table:
                waves[terminal] = table[net]
            elif f"v({net})" in table:
                waves[terminal] = table[f"v({net})"]
            else:
                raise StressError(f"{path}: net {net} is not in the table")
        for i, a in enumerate(TERMINALS):
            for b in TERMINALS[i + 1:]:
                wa, wb = waves[a], waves[b]
                if wa is None and wb is None:
                    continue
                if wa is None:
                    peak = max(abs(v) for v in wb)
                elif wb is None:
                    peak = max(abs(v) for v in wa)
                else:
                    peak = max(abs(x - y) for x, y in zip(wa, wb))
                if peak > best[0]:
                    best = (peak, path, f"{a}{b}")
    if count == 0:
        raise StressError("no sg13_lv MOS device found in the deck")
    return best


def main(argv=None):
    parser = argparse.ArgumentParser(description="largest MOS terminal-pair voltage")
    run_dir = os.environ.get("SIGNOFF_DIR", ".")
    parser.add_argument("--deck", default=os.path.join(run_dir, "run.sp"))
    parser.add_argument("--tables", nargs="+", default=["stress.dat"],
                        help="wrdata tables, relative to the run folder")
    parser.add_argument("--root", default=os.getcwd(), help="project root, for includes")
    parser.add_argument("--under", default="", help="only devices whose path starts with this")
    args = parser.parse_args(argv)
    try:
        search = {"deck": args.deck, "roots": [args.root], "first": True}
        top, subckts = parse(logical_lines(args.deck, search))
        devs = [d for d in devices(top, subckts) if d[0].startswith(args.under.lower())]
        volts, path, pair = max(worst(devs, read_all(os.path.join(run_dir, name))) for name in args.tables)
    except StressError as err:
        print(f"stress.py: {err}", file=sys.stderr)
        return 1
    print(f"vstress_v = {volts:.4g}")
    print(f"stress_device: {path} {pair}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
