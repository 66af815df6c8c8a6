"""Synthetic transient tables with known answers, written as ngspice wrdata files."""

import math


def write_table(path, names, rows):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{v:.12g}" for v in row) + "\n")
    return str(path)


def pump_table(path, *, f=2e6, periods=40, steps=200, vpin=0.5, iin=20e-6, vout=1.0, iout=5e-6,
               ripple=0.5, duty=0.5, clk_high=0.5, iout_sign=1.0):
    """A pumped steady state: the input current carries a large ripple at the clock
    frequency (zero mean over a whole period, large over half of one), so a window of
    part-periods or a swapped integration reads wrong. Clock duty is `duty`."""
    rows = []
    period = 1.0 / f
    n = periods * steps
    for k in range(n + 1):
        t = k * period / steps
        phase = (t / period) % 1.0
        clk = clk_high if phase < duty else 0.0
        wave = math.sin(2 * math.pi * phase)
        rows.append((t, vpin * (1 - 0.02 * wave), iin * (1 + ripple * wave), vout, iout_sign * iout * (1 + ripple * wave), clk))
    return write_table(path, ("time", "vpin", "iin", "vout", "iout", "clk"), rows)
