"""tools/trim.py: code schedule, step means, nearest code, window error, refused inputs."""

import math
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
TOOLS = os.path.join(HERE, "..", "tools")
sys.path.insert(0, TOOLS)

import trim  # noqa: E402
from waveform import WaveformError, read_table  # noqa: E402


def code_at(t):
    """Code applied at time t by the four PWL sources (mid-edge counts as the new level)."""
    code = 0
    for bit in range(4):
        points = trim.bit_pwl(bit)
        level = points[0][1]
        for (ta, va), (tb, vb) in zip(points, points[1:]):
            if ta <= t <= tb and tb > ta:
                level = va + (vb - va) * (t - ta) / (tb - ta)
            elif t > tb:
                level = vb
        if level > trim.HIGH_V / 2:
            code |= 1 << bit
    return code


def test_codes_count_upward_with_real_edges():
    for code in range(trim.CODES):
        mid = trim.step_start(code) + trim.STEP_S / 2
        assert code_at(mid) == code
    for bit in range(4):
        points = trim.bit_pwl(bit)
        for (ta, va), (tb, vb) in zip(points, points[1:]):
            if va != vb:
                assert tb - ta == pytest.approx(trim.EDGE_S)
    # the most significant bit rises once, at code 8, and never falls
    assert [v for _, v in trim.bit_pwl(3)] == [0.0, 0.0, trim.HIGH_V]
    assert trim.bit_pwl(3)[1][0] == pytest.approx(trim.step_start(8))


def settling_vout(finals, tau=0.4e-6):
    """VOUT that starts each step at the previous code's value and settles to finals[code]."""
    time, vout = [], []
    dt = 20e-9
    t_end = trim.step_start(trim.CODES)
    k = 0
    while True:
        t = k * dt
        if t > t_end:
            break
        if t < trim.step_start(0):
            v = 0.9
        else:
            code = min(trim.CODES - 1, int((t - trim.SETTLE_S) // trim.STEP_S))
            start = 0.9 if code == 0 else finals[code - 1]
            age = t - trim.step_start(code)
            v = finals[code] + (start - finals[code]) * math.exp(-age / tau)
        time.append(t)
        vout.append(v)
        k += 1
    return time, vout


def test_step_means_take_the_end_of_each_step():
    finals = [1.0 + 0.013 * code for code in range(trim.CODES)]
    means = trim.step_means(*settling_vout(finals))
    for got, want in zip(means, finals):
        assert got == pytest.approx(want, abs=2e-4)


def test_nearest_code_with_unequal_distances_both_ways():
    base = [1.0 + 0.013 * code for code in range(trim.CODES)]
    below_nearer = list(base)
    below_nearer[7], below_nearer[8] = 1.096, 1.106      # 4 mV below against 6 mV above
    assert trim.pick_code(below_nearer) == 7
    above_nearer = list(base)
    above_nearer[7], above_nearer[8] = 1.093, 1.105      # 7 mV below against 5 mV above
    assert trim.pick_code(above_nearer) == 8
    # falling means (the code order reversed) pick by value, not by position
    falling = list(reversed(above_nearer))
    assert trim.pick_code(falling) == trim.CODES - 1 - 8


def test_nearest_code_needs_sixteen_means():
    with pytest.raises(WaveformError):
        trim.pick_code([1.1] * 15)


def test_window_error_takes_the_worse_side_in_both_orders():
    time = [k * 1e-7 for k in range(101)]
    high_worse = [1.10 + (0.030 if k == 40 else 0.0) - (0.010 if k == 60 else 0.0) for k in range(101)]
    low_worse = [1.10 + (0.010 if k == 40 else 0.0) - (0.030 if k == 60 else 0.0) for k in range(101)]
    assert trim.window_error_mv(time, high_worse, 0, 1e-5) == pytest.approx(30.0)
    assert trim.window_error_mv(time, low_worse, 0, 1e-5) == pytest.approx(30.0)
    # outside the window the deviation does not count
    assert trim.window_error_mv(time, high_worse, 5e-6, 1e-5) == pytest.approx(10.0)


def test_failed_simulation_is_an_error(tmp_path):
    with open(tmp_path / ".spiceinit", "w") as handle:
        handle.write("set num_threads=1\n")
    # either ngspice's exit status or the missing table stops the script
    with pytest.raises(WaveformError):
        table = trim.run_ngspice(str(tmp_path), "broken", "* broken deck\nXbad a b no_such_subckt\n.tran 1n 10n\n.end\n")
        read_table(table)


def test_command_outside_signoff_fails(tmp_path):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, os.path.join(TOOLS, "trim.py")], env=env, cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "err_mv" not in result.stdout


def test_window_past_the_run_is_an_error():
    time = [k * 1e-7 for k in range(101)]
    with pytest.raises(WaveformError, match="outside the table"):
        trim.window_error_mv(time, [1.1] * 101, 5e-6, 2e-5)


def test_check_agreement_both_signs():
    # within 10 mV either way agrees; 20 mV (twice the limit) does not, above or below
    assert trim.check_agrees(1.100, 1.1095)
    assert trim.check_agrees(1.1095, 1.100)
    assert not trim.check_agrees(1.100, 1.120)
    assert not trim.check_agrees(1.120, 1.100)
    assert not trim.check_agrees(1.100, 1.1105)
    assert not trim.check_agrees(1.1105, 1.100)
    # the review's 33 mV gap at tt is refused
    assert not trim.check_agrees(1.100, 1.067)
