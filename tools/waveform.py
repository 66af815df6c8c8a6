"""Reading ngspice transient tables and integrating over them.

ngspice writes the tables with `wrdata` after `set wr_singlescale` and
`set wr_vecnames`: one header line of vector names, then one row per time
point, time first. Every reader here fails loudly on a missing file, a
missing column, a short or garbled table: a measurement that cannot be made
is an error, never a zero.
"""

import math


class WaveformError(Exception):
    """The table cannot give the measurement asked for."""


def read_table(path, equal_repeats=False):
    """Return {name: [values]} from an ngspice wrdata file (header line first).

    `wrdata ... all` repeats the time column; with equal_repeats a repeated name is
    accepted where its values are the same, and refused where they differ."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as err:
        raise WaveformError(f"cannot read {path}: {err}") from err
    if len(lines) < 3:
        raise WaveformError(f"{path}: fewer than two data rows")
    names = lines[0]
    if len(set(names)) != len(names) and not equal_repeats:
        raise WaveformError(f"{path}: repeated column names {names}")
    raw = [[] for _ in names]
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(names):
            raise WaveformError(f"{path}:{number}: {len(row)} fields, header has {len(names)}")
        for col, (name, field) in enumerate(zip(names, row)):
            try:
                value = float(field)
            except ValueError as err:
                raise WaveformError(f"{path}:{number}: not a number: {field!r}") from err
            if not math.isfinite(value):
                raise WaveformError(f"{path}:{number}: {name} is {field}")
            raw[col].append(value)
    columns = {}
    for name, values in zip(names, raw):
        if name in columns and columns[name] != values:
            raise WaveformError(f"{path}: two different columns named {name}")
        columns[name] = values
    time = columns[names[0]]
    if any(b <= a for a, b in zip(time, time[1:])):
        raise WaveformError(f"{path}: time column {names[0]!r} does not rise")
    return columns


def column(table, name):
    """One column by name, or an error naming the columns there are."""
    if name not in table:
        raise WaveformError(f"no column {name!r}; the table has {sorted(table)}")
    return table[name]


def rising_edges(time, signal, level):
    """Times at which signal crosses level upward, linearly interpolated."""
    edges = []
    for i in range(1, len(time)):
        a, b = signal[i - 1], signal[i]
        if a < level <= b:
            edges.append(time[i - 1] + (level - a) * (time[i] - time[i - 1]) / (b - a))
    return edges


def value_at(time, signal, t):
    """Linear interpolation of signal at t (t inside the table; rounding at the ends is clamped)."""
    slack = 1e-9 * (time[-1] - time[0])
    if time[-1] < t <= time[-1] + slack:
        t = time[-1]
    if time[0] - slack <= t < time[0]:
        t = time[0]
    if not time[0] <= t <= time[-1]:
        raise WaveformError(f"t = {t:g} s lies outside the table ({time[0]:g} to {time[-1]:g} s)")
    lo, hi = 0, len(time) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if time[mid] <= t:
            lo = mid
        else:
            hi = mid
    if time[hi] == time[lo]:
        return signal[lo]
    return signal[lo] + (signal[hi] - signal[lo]) * (t - time[lo]) / (time[hi] - time[lo])


def mean_between(time, signal, t0, t1):
    """Time average of signal over [t0, t1] by the trapezoid rule on the table's own steps."""
    if not t1 > t0:
        raise WaveformError(f"empty window {t0:g} to {t1:g} s")
    points = [(t0, value_at(time, signal, t0))]
    points += [(t, v) for t, v in zip(time, signal) if t0 < t < t1]
    points.append((t1, value_at(time, signal, t1)))
    area = sum((tb - ta) * (va + vb) / 2 for (ta, va), (tb, vb) in zip(points, points[1:]))
    return area / (t1 - t0)


def extreme_between(time, signal, t0, t1):
    """(lowest, highest) value of signal over [t0, t1], ends interpolated."""
    inside = [v for t, v in zip(time, signal) if t0 <= t <= t1]
    inside += [value_at(time, signal, t0), value_at(time, signal, t1)]
    return min(inside), max(inside)
