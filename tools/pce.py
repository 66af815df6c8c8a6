#!/usr/bin/env python3
"""Power conversion efficiency of velvet-pump from a high_range transient.

    PCE = P_out / P_in
    P_in  = mean( V(VIN pin) * I(into VIN pin) )
    P_out = mean( V(VOUT)    * I(into the holding source) )

Both means are taken over the same whole clock periods at the end of the run
(steady state), from one rising edge of the clock to a later one, so a
ripple at the clock frequency adds nothing. The oscillator, clock driver,
level shifter and monitor all draw from VIN or VOUT, so their power is in
these two terms. The table is the bench's `wrdata` file with the columns
time, vpin, iin, vout, iout, clk (iout positive into the holding source).

Prints, as "name = value" lines: pce_pct, pin_uw, pout_uw, iout_ua, iin_ua,
fclk_mhz and periods. Exits non-zero, printing nothing of the figures, when
the table is missing, garbled or holds too few whole periods.
"""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waveform import WaveformError, column, mean_between, read_table, rising_edges  # noqa: E402

COLUMNS = ("vpin", "iin", "vout", "iout", "clk")


def measure(table, periods):
    """Figures over the last `periods` whole clock periods of the table."""
    time = column(table, "time")
    values = {name: column(table, name) for name in COLUMNS}
    clk = values["clk"]
    level = (min(clk) + max(clk)) / 2
    if max(clk) - min(clk) <= 0:
        raise WaveformError("the clock column does not move")
    edges = rising_edges(time, clk, level)
    if len(edges) < periods + 1:
        raise WaveformError(f"{len(edges)} rising clock edges, {periods + 1} needed for {periods} periods")
    t0, t1 = edges[-1 - periods], edges[-1]
    p_in = mean_between(time, [v * i for v, i in zip(values["vpin"], values["iin"])], t0, t1)
    p_out = mean_between(time, [v * i for v, i in zip(values["vout"], values["iout"])], t0, t1)
    if p_in <= 0:
        raise WaveformError(f"input power {p_in:g} W is not positive: check the sign of iin")
    return {
        "pce_pct": 100.0 * p_out / p_in,
        "pin_uw": 1e6 * p_in,
        "pout_uw": 1e6 * p_out,
        "iout_ua": 1e6 * mean_between(time, values["iout"], t0, t1),
        "iin_ua": 1e6 * mean_between(time, values["iin"], t0, t1),
        "fclk_mhz": 1e-6 * periods / (t1 - t0),
        "periods": periods,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[1])
    default = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "pce.dat")
    parser.add_argument("table", nargs="?", default=default, help="wrdata table (default $SIGNOFF_DIR/pce.dat)")
    parser.add_argument("--periods", type=int, default=20, help="whole clock periods averaged (default 20)")
    args = parser.parse_args(argv)
    if args.periods < 1:
        parser.error("--periods must be at least 1")
    try:
        figures = measure(read_table(args.table), args.periods)
    except WaveformError as err:
        print(f"pce.py: {err}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
