#!/usr/bin/env python3
"""Plot of the function_modes run (make sim): VOUT, the VIN pin and the range drives.

Usage: plot_modes.py TABLE PNG, where TABLE is the modes.dat that the bench writes
in its run folder. Writes a small PNG for the datasheet; exits non-zero on a missing
or garbled table.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waveform import WaveformError, column, read_table  # noqa: E402


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        table = read_table(argv[1])
        t = [x * 1e6 for x in column(table, "time")]
        series = {name: column(table, name) for name in ("vout", "vpin", "ser_h", "par_h")}
    except WaveformError as err:
        print(f"plot_modes.py: {err}", file=sys.stderr)
        return 1
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    ax.plot(t, series["vout"], label="VOUT", lw=1.2, zorder=5)
    ax.plot(t, series["vpin"], label="VIN pin", lw=1.0)
    ax.plot(t, series["ser_h"], label="SER_H", lw=0.8, ls="--")
    ax.plot(t, series["par_h"], label="PAR_H", lw=0.8, ls=":")
    ax.axhline(1.10, color="grey", lw=0.5)
    ax.set_xlabel("time (us)")
    ax.set_ylabel("V")
    ax.set_title("velvet-pump, extracted core, tt 27 C: cold start 0.30 V series, 0.50 V parallel, 0.64 V", fontsize=8)
    ax.legend(fontsize=7, loc="lower right")
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
