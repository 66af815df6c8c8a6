#!/usr/bin/env python3
"""The two parallel chains' currents (review O2), a review run, not a row.

Run by signoff as a command bench of review/review.toml, on the schematic core
(`signoff sim review/review.toml review_chains --corner tt --schematic --samples N`):
it reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST, copies the netlist with a 0 V source
put in each chain's output (chain 1, S1-S2, delivers through Sc, XSCA/XSCB in
vp_rangesw; chain 2, S3-S4, through the output NMOS XNOA/XNOB in vp_pump_core), and
simulates the high_range condition (VIN 0.50 V through 1 kohm, RANGE parallel, code
1000, VOUT held at 1.00 V behind 100 ohm) for 60 us. Printed: each chain's mean
current into VOUT over 50-60 us (uA), and the split (chain 1 - chain 2) over their sum
(percent). The drawn core's extracted netlist renumbers devices, so this runs on the
schematic; the probe sources exist only in the copy. Exits non-zero when a netlist line
it edits is not found or a simulation or its table fails.
"""

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
from trim import run_ngspice, write_spiceinit  # noqa: E402
from waveform import WaveformError, column, mean_between, read_table  # noqa: E402

# (subcircuit, device line start, net to replace, probe net, probe source)
PROBES = [
    ("vp_rangesw", "XSCA VOUT ", "VOUT", "VC1A", "VC1A VC1A VOUT 0"),
    ("vp_rangesw", "XSCB VOUT ", "VOUT", "VC1B", "VC1B VC1B VOUT 0"),
    ("vp_pump_core", "XNOA O4A AUXB VOUT ", "VOUT", "VC2A", "VC2A VC2A VOUT 0"),
    ("vp_pump_core", "XNOB O4B AUXA VOUT ", "VOUT", "VC2B", "VC2B VC2B VOUT 0"),
]


def probed(netlist_text):
    """The netlist with each chain output routed through its 0 V source."""
    lines = netlist_text.split("\n")
    cell = None
    out = []
    done = set()
    for line in lines:
        head = line.split()
        if head and head[0].lower() == ".subckt":
            cell = head[1]
        for index, (sub, start, net, probe, source) in enumerate(PROBES):
            if cell == sub and line.startswith(start):
                words = line.split()
                words[words.index(net)] = probe
                line = " ".join(words) + "\n" + source
                done.add(index)
        out.append(line)
    missing = [PROBES[i][1].strip() for i in range(len(PROBES)) if i not in done]
    if missing:
        raise WaveformError("not found in the netlist (a schematic core is needed): " + ", ".join(missing))
    return "\n".join(out)


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        workdir = os.environ["SIGNOFF_DIR"]
    except KeyError as err:
        print(f"chains.py: run by signoff as a command bench; missing {err}", file=sys.stderr)
        return 2
    write_spiceinit(workdir, ROOT)
    try:
        with open(netlist) as handle:
            text = probed(handle.read())
        copy = os.path.join(workdir, "cells_probed.spice")
        with open(copy, "w") as handle:
            handle.write(text)
        deck = f"""* review_chains: the two parallel chains' output currents
.include {header}
.include {copy}
.include {ROOT}/benches/fixture_ip.spice
.include {ROOT}/benches/code1000.spice
Vsrc   vsrc 0 PWL(0 0 1u 0.50)
Rrange range vinp 10k
Rhold  vout hold 100
Vhold  hold 0 1.00
.save i(v.xvp.xcore.xrs.vc1a) i(v.xvp.xcore.xrs.vc1b) i(v.xvp.xcore.vc2a) i(v.xvp.xcore.vc2b) i(vhold)
.tran 10n 60u
.control
set wr_singlescale
set wr_vecnames
run
let c1 = i(v.xvp.xcore.xrs.vc1a) + i(v.xvp.xcore.xrs.vc1b)
let c2 = i(v.xvp.xcore.vc2a) + i(v.xvp.xcore.vc2b)
let hold = i(vhold)
wrdata chains.dat c1 c2 hold
quit
.endc
.end
"""
        data = read_table(run_ngspice(workdir, "chains", deck))
        time = column(data, "time")
        # each 0 V source's current flows from its probe net into VOUT: positive = delivery
        c1 = 1e6 * mean_between(time, column(data, "c1"), 50e-6, 60e-6)
        c2 = 1e6 * mean_between(time, column(data, "c2"), 50e-6, 60e-6)
        held = 1e6 * mean_between(time, column(data, "hold"), 50e-6, 60e-6)
    except (OSError, WaveformError) as err:
        print(f"chains.py: {err}", file=sys.stderr)
        return 1
    print(f"chain1_ua = {c1:.5g}")
    print(f"chain2_ua = {c2:.5g}")
    print(f"iout_ua = {held:.5g}")
    if c1 + c2 > 0:
        print(f"split_pct = {100 * (c1 - c2) / (c1 + c2):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
