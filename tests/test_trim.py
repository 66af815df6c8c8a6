"""tools/trim.py: code schedules, dwell means, coarse-then-fine choice, the three checks,
refused inputs."""

import math
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
TOOLS = os.path.join(HERE, "..", "tools")
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, TOOLS)

import trim  # noqa: E402
from waveform import WaveformError, read_table  # noqa: E402


def code_at(t, codes):
    """Code applied at time t by the four PWL sources of a search through codes."""
    code = 0
    for bit in range(4):
        points = trim.bit_pwl(bit, codes)
        level = points[0][1]
        for (ta, va), (tb, vb) in zip(points, points[1:]):
            if ta <= t <= tb and tb > ta:
                level = va + (vb - va) * (t - ta) / (tb - ta)
            elif t > tb:
                level = vb
        if level > trim.HIGH_V / 2:
            code |= 1 << bit
    return code


@pytest.mark.parametrize("codes", [trim.COARSE, (9, 10, 11), (13, 14), (5,)])
def test_codes_step_upward_with_real_edges(codes):
    for k, code in enumerate(codes):
        mid = (trim.dwell_start(k) + trim.dwell_end(k)) / 2
        assert code_at(mid, codes) == code
    for bit in range(4):
        points = trim.bit_pwl(bit, codes)
        for (ta, va), (tb, vb) in zip(points, points[1:]):
            if va != vb:
                assert tb - ta == pytest.approx(trim.EDGE_S)


def test_coarse_schedule_msb_rises_once_at_code_1000():
    points = trim.bit_pwl(3, trim.COARSE)
    assert [v for _, v in points] == [0.0, 0.0, trim.HIGH_V]
    assert points[1][0] == pytest.approx(trim.SETTLE_S + trim.STEP_S)   # third dwell: code 1000


@pytest.mark.parametrize("codes", [(), (4, 4), (8, 4), (15, 16), (-1, 3)])
def test_bad_schedules_are_refused(codes):
    with pytest.raises(WaveformError):
        trim.bit_pwl(0, codes)


def settling_vout(levels, codes, tau=0.4e-6, start=1.0):
    """VOUT that starts at `start`, then in each dwell settles from the previous level to levels[code]."""
    time, vout = [], []
    dt = 20e-9
    t_end = trim.dwell_end(len(codes) - 1)
    k = 0
    while k * dt <= t_end:
        t = k * dt
        dwell = next(i for i in range(len(codes)) if t <= trim.dwell_end(i))
        before = start if dwell == 0 else levels[codes[dwell - 1]]
        final = levels[codes[dwell]]
        vout.append(final + (before - final) * math.exp(-(t - trim.dwell_start(dwell)) / tau))
        time.append(t)
        k += 1
    return time, vout


def test_step_means_take_the_end_of_each_dwell():
    levels = {code: 1.0 + 0.013 * code for code in range(trim.CODES)}
    means = trim.step_means(*settling_vout(levels, trim.COARSE), trim.COARSE)
    assert sorted(means) == list(trim.COARSE)
    for code, got in means.items():
        assert got == pytest.approx(levels[code], abs=2e-4)


def test_fine_codes_lie_inside_the_bracket():
    coarse = {0: 1.00, 4: 1.05, 8: 1.09, 12: 1.15, 15: 1.19}
    assert trim.fine_codes(coarse) == [9, 10, 11]
    assert trim.fine_codes({0: 1.00, 4: 1.03, 8: 1.06, 12: 1.09, 15: 1.12}) == [13, 14]
    # target below code 0000's mean, or above code 1111's: no fine search
    assert trim.fine_codes({0: 1.11, 4: 1.15, 8: 1.19, 12: 1.23, 15: 1.26}) == []
    assert trim.fine_codes({0: 0.95, 4: 0.99, 8: 1.03, 12: 1.07, 15: 1.09}) == []
    # a coarse mean exactly on target starts the bracket there
    assert trim.fine_codes({0: 1.02, 4: 1.10, 8: 1.15, 12: 1.2, 15: 1.24}) == [5, 6, 7]


def test_nearest_code_with_unequal_distances_both_ways():
    assert trim.pick_code({7: 1.096, 8: 1.106}) == 7      # 4 mV below against 6 mV above
    assert trim.pick_code({7: 1.093, 8: 1.105}) == 8      # 7 mV below against 5 mV above
    # falling means pick by value, not by position
    assert trim.pick_code({7: 1.105, 8: 1.093}) == 7
    # an exact tie takes the lower code (binary-exact values)
    assert trim.pick_code({9: 0.75, 10: 1.25}, target=1.0) == 9
    assert trim.pick_code({10: 1.25, 9: 0.75}, target=1.0) == 9
    with pytest.raises(WaveformError):
        trim.pick_code({})


def test_worst_check_in_both_orders():
    assert trim.worst_check({0: 30.0, 27: 5.0, 70: 10.0}) == (0, 30.0)
    assert trim.worst_check({0: 10.0, 27: 5.0, 70: 30.0}) == (70, 30.0)
    assert trim.worst_check({0: 10.0, 27: 31.0, 70: 30.0}) == (27, 31.0)
    with pytest.raises(WaveformError):
        trim.worst_check({})


class Part:
    """A part whose trimmed VOUT is levels[code] + drift[temp]: the searches and checks it runs."""

    def __init__(self, levels, drift, ripple=0.004, check_offset=0.0, fail_at=None):
        self.levels, self.drift, self.ripple = levels, drift, ripple
        self.check_offset, self.fail_at = check_offset, fail_at
        self.searches, self.checks = [], []

    def search(self, codes):
        self.searches.append(list(codes))
        levels = {c: v + self.drift[trim.SEARCH_TEMP_C] for c, v in self.levels.items()}
        return settling_vout(levels, codes)

    def check_all(self, code, temps):
        return {temp: self.check(code, temp) for temp in temps}

    def check(self, code, temp):
        self.checks.append((code, temp))
        if temp == self.fail_at:
            raise WaveformError(f"ngspice failed on check_{temp}c.sp (exit 1)")
        level = self.levels[code] + self.drift[temp] + (self.check_offset if temp == 27 else 0.0)
        time = [k * 25e-9 for k in range(round(trim.CHECK_TO_S / 25e-9) + 1)]
        # ripple of +-ripple/2 about the level, 1 us period
        return time, [level + self.ripple / 2 * math.sin(2 * math.pi * t / 1e-6) for t in time]


LEVELS = {code: 1.02 + 0.0135 * code for code in range(trim.CODES)}   # code 0110 at 1.101 V


def test_known_part_is_trimmed_and_checked_at_three_temperatures():
    part = Part(LEVELS, {0: -0.012, 27: 0.0, 70: 0.020})
    result = trim.trim_part(part.search, part.check_all)
    assert part.searches == [list(trim.COARSE), [5, 6, 7]]
    assert result["search_steps"] == 8
    assert result["code"] == 6
    assert [temp for _, temp in part.checks] == [0, 27, 70]
    assert all(code == 6 for code, _ in part.checks)
    # |1.101 + drift - 1.10| + half the ripple, in mV
    assert result["err_0c_mv"] == pytest.approx(1e3 * abs(1.101 - 0.012 - 1.10) + 2.0, abs=0.05)
    assert result["err_27c_mv"] == pytest.approx(1.0 + 2.0, abs=0.05)
    assert result["err_70c_mv"] == pytest.approx(21.0 + 2.0, abs=0.05)
    assert result["err_mv"] == pytest.approx(result["err_70c_mv"])
    assert result["vout_code1000_v"] == pytest.approx(LEVELS[8], abs=2e-4)


def test_worst_check_is_the_cold_one_when_cold_drifts_more():
    part = Part(LEVELS, {0: -0.030, 27: 0.0, 70: 0.008})
    result = trim.trim_part(part.search, part.check_all)
    assert result["err_mv"] == pytest.approx(result["err_0c_mv"])
    assert result["err_0c_mv"] == pytest.approx(1e3 * abs(1.101 - 0.030 - 1.10) + 2.0, abs=0.05)


def test_a_missing_check_run_fails_the_trim():
    part = Part(LEVELS, {0: 0.0, 27: 0.0, 70: 0.0})
    with pytest.raises(WaveformError, match="expected"):
        trim.trim_part(part.search, lambda code, temps: {t: part.check(code, t) for t in temps if t != 0})


def test_a_failed_check_run_fails_the_trim():
    part = Part(LEVELS, {0: 0.0, 27: 0.0, 70: 0.0}, fail_at=70)
    with pytest.raises(WaveformError, match="check_70c"):
        trim.trim_part(part.search, part.check_all)


@pytest.mark.parametrize("offset", [0.020, -0.020])
def test_a_27c_check_away_from_the_search_fails_the_trim(offset):
    part = Part(LEVELS, {0: 0.0, 27: 0.0, 70: 0.0}, check_offset=offset)
    with pytest.raises(WaveformError, match="did not read a settled VOUT"):
        trim.trim_part(part.search, part.check_all)


def test_window_error_takes_the_worse_side_in_both_orders():
    time = [k * 1e-7 for k in range(101)]
    high_worse = [1.10 + (0.030 if k == 40 else 0.0) - (0.010 if k == 60 else 0.0) for k in range(101)]
    low_worse = [1.10 + (0.010 if k == 40 else 0.0) - (0.030 if k == 60 else 0.0) for k in range(101)]
    assert trim.window_error_mv(time, high_worse, 0, 1e-5) == pytest.approx(30.0)
    assert trim.window_error_mv(time, low_worse, 0, 1e-5) == pytest.approx(30.0)
    # outside the window the deviation does not count
    assert trim.window_error_mv(time, high_worse, 5e-6, 1e-5) == pytest.approx(10.0)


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


def test_failed_simulation_is_an_error(tmp_path):
    with open(tmp_path / ".spiceinit", "w") as handle:
        handle.write("set num_threads=1\n")
    # either ngspice's exit status or the missing table stops the script
    with pytest.raises(WaveformError):
        trim.run_vout(str(tmp_path), "broken", "* broken deck\nXbad a b no_such_subckt\n.tran 1n 10n\n.end\n")


def test_garbled_search_table_is_an_error():
    with pytest.raises(WaveformError):
        read_table(os.path.join(CASES, "trim_search_garbled.dat"))


def test_command_outside_signoff_fails(tmp_path):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, os.path.join(TOOLS, "trim.py")], env=env, cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "err_mv" not in result.stdout
