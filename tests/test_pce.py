"""tools/pce.py: known answers, sign and window, refused inputs."""

import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
sys.path.insert(0, HERE)

import pce  # noqa: E402
from signals import pump_table, write_table  # noqa: E402
from waveform import WaveformError, read_table  # noqa: E402

CASES = os.path.join(HERE, "cases")
# vpin*iin averages to 0.5 V * 20 uA * (1 - 0.01 * 0.5) = 9.95 uW; pout = 1.0 V * 5 uA.
PIN_UW = 9.95
PCE_PCT = 100 * 5.0 / 9.95


def figures(path, periods=20):
    return pce.measure(read_table(path), periods)


def test_known_answer(tmp_path):
    got = figures(pump_table(tmp_path / "a.dat"))
    assert got["pin_uw"] == pytest.approx(PIN_UW, rel=2e-3)
    assert got["pout_uw"] == pytest.approx(5.0, rel=2e-3)
    assert got["pce_pct"] == pytest.approx(PCE_PCT, rel=2e-3)
    assert got["iout_ua"] == pytest.approx(5.0, rel=2e-3)
    assert got["iin_ua"] == pytest.approx(20.0, rel=2e-3)
    assert got["fclk_mhz"] == pytest.approx(2.0, rel=1e-3)


def test_other_values_move_the_answer(tmp_path):
    # half the delivered current halves the PCE; a factor of 2 anywhere shows
    got = figures(pump_table(tmp_path / "b.dat", iout=2.5e-6, f=3e6))
    assert got["pce_pct"] == pytest.approx(PCE_PCT / 2, rel=2e-3)
    assert got["fclk_mhz"] == pytest.approx(3.0, rel=1e-3)


def test_delivered_current_keeps_its_sign(tmp_path):
    got = figures(pump_table(tmp_path / "c.dat", iout_sign=-1.0))
    assert got["pce_pct"] == pytest.approx(-PCE_PCT, rel=2e-3)
    assert got["iout_ua"] < 0


def test_input_current_of_wrong_sign_is_refused(tmp_path):
    with pytest.raises(WaveformError, match="not positive"):
        figures(pump_table(tmp_path / "d.dat", iin=-20e-6))


def test_whole_periods_only(tmp_path):
    # the table stops a third of the way into a period and the clock has 30% duty:
    # a window that ran to the table's end, or from a falling edge, would read the ripple
    path = tmp_path / "e.dat"
    pump_table(path, duty=0.3)
    with open(path) as handle:
        lines = handle.readlines()
    with open(path, "w") as handle:
        handle.writelines(lines[: len(lines) - 200 + 67])
    got = figures(str(path))
    assert got["pce_pct"] == pytest.approx(PCE_PCT, rel=2e-3)
    assert got["pin_uw"] == pytest.approx(PIN_UW, rel=2e-3)


def test_too_few_periods_is_refused(tmp_path):
    with pytest.raises(WaveformError, match="rising clock edges"):
        figures(pump_table(tmp_path / "f.dat", periods=5), periods=20)


@pytest.mark.parametrize("name", ["pce_garbled.dat", "pce_short_row.dat", "pce_no_clock.dat", "absent.dat"])
def test_bad_tables_fail_the_command(name, capsys):
    assert pce.main([os.path.join(CASES, name)]) == 1
    out = capsys.readouterr()
    assert "pce_pct" not in out.out
    assert "pce.py:" in out.err


def test_command_line_prints_figures(tmp_path):
    path = pump_table(tmp_path / "g.dat")
    out = subprocess.run([sys.executable, os.path.join(HERE, "..", "tools", "pce.py"), path],
                         capture_output=True, text=True, check=True).stdout
    values = dict(line.split(" = ") for line in out.strip().splitlines())
    assert float(values["pce_pct"]) == pytest.approx(PCE_PCT, rel=2e-3)


def test_time_must_rise(tmp_path):
    path = write_table(tmp_path / "h.dat", ("time", "vpin", "iin", "vout", "iout", "clk"),
                       [(0, 0.5, 1e-5, 1, 1e-6, 0), (0, 0.5, 1e-5, 1, 1e-6, 0.5), (1e-7, 0.5, 1e-5, 1, 1e-6, 0)])
    with pytest.raises(WaveformError, match="does not rise"):
        read_table(path)
