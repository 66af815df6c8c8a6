"""model/velvet_pump.sv in Icarus: known answers of the Dickson form, both ranges, the
limiter bound, and parameter files that must stop the run."""

import os
import subprocess

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.join(HERE, "..")
CASES = os.path.join(HERE, "cases")
MODEL = os.path.join(ROOT, "model", "velvet_pump.sv")

BASE = {"vin_v": 0.3, "r_src_ohm": 0, "n_stages": 4, "parallel": 0, "alpha": 0, "f_hz": 2e6,
        "c_f": 10e-12, "v_sw0_v": 0, "r_sw_ohm": 0, "i_clk_a": 0, "v_lim_v": 5, "i_out_a": 0}


@pytest.fixture(scope="module")
def vvp(tmp_path_factory):
    """The model compiled once; iverilog missing is a failure, not a skip."""
    out = str(tmp_path_factory.mktemp("model") / "velvet_pump_model.vvp")
    result = subprocess.run(["iverilog", "-g2012", "-s", "velvet_pump_model", "-o", out, MODEL],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return out


def run(vvp, path):
    result = subprocess.run(["vvp", "-n", vvp, f"+params={path}"], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, _, value = line.partition(" = ")
            figures[name.strip()] = value.strip()
    return result, figures


def model(vvp, tmp_path, **change):
    params = dict(BASE, **change)
    path = tmp_path / "params.txt"
    path.write_text("".join(f"{k} = {v!r}\n" for k, v in params.items()))
    result, figures = run(vvp, path)
    assert result.returncode == 0, result.stdout + result.stderr
    return figures


def vout(vvp, tmp_path, **change):
    return float(model(vvp, tmp_path, **change)["vout_v"])


def test_case_file_gives_five_vin(vvp):
    result, figures = run(vvp, os.path.join(CASES, "model_params_ok.txt"))
    assert result.returncode == 0
    assert float(figures["vout_v"]) == pytest.approx(1.5, abs=1e-6)
    assert figures["set_by"] == "dickson"


@pytest.mark.parametrize("vin", [0.26, 0.30, 0.40])
def test_ideal_series_is_five_vin(vvp, tmp_path, vin):
    assert vout(vvp, tmp_path, vin_v=vin) == pytest.approx(5 * vin, abs=1e-6)


def test_ideal_parallel_is_three_vin(vvp, tmp_path):
    figures = model(vvp, tmp_path, vin_v=0.5, parallel=1)
    assert float(figures["vout_v"]) == pytest.approx(1.5, abs=1e-6)
    assert figures["mode"] == "parallel" and float(figures["n_chain"]) == 2


def test_load_term_and_half_the_capacitance(vvp, tmp_path):
    # N I / (2 f C) = 4 x 1 uA / (2 x 2 MHz x 10 pF) = 0.1 V
    full = vout(vvp, tmp_path, i_out_a=1e-6)
    half = vout(vvp, tmp_path, i_out_a=1e-6, c_f=5e-12)
    assert full == pytest.approx(1.4, abs=1e-6)
    assert half == pytest.approx(1.3, abs=1e-6)
    assert (1.5 - half) == pytest.approx(2 * (1.5 - full), rel=1e-6)


def test_load_term_parallel_each_chain_half_the_current(vvp, tmp_path):
    # two chains of 2, each 0.5 uA: 2 x 0.5 uA / (2 x 2 MHz x 10 pF) = 25 mV
    assert vout(vvp, tmp_path, parallel=1, i_out_a=1e-6) == pytest.approx(0.9 - 0.025, abs=1e-6)


def test_stray_and_switch_drop(vvp, tmp_path):
    assert vout(vvp, tmp_path, alpha=0.1) == pytest.approx(0.3 + 4 * 0.3 / 1.1, abs=1e-6)
    assert vout(vvp, tmp_path, v_sw0_v=0.05) == pytest.approx(1.5 - 0.2, abs=1e-6)
    # a negative drop (a sign slip) would raise VOUT: it must lower it
    assert vout(vvp, tmp_path, v_sw0_v=0.05) < vout(vvp, tmp_path)


def test_switch_drop_grows_with_the_chain_current(vvp, tmp_path):
    # series: V_sw = 10 mV + 20 kohm x 1 uA = 30 mV a stage, 4 stages: 120 mV, plus the load term 0.1 V
    assert vout(vvp, tmp_path, v_sw0_v=0.01, r_sw_ohm=20e3, i_out_a=1e-6) == pytest.approx(1.5 - 0.12 - 0.1, abs=1e-6)
    # no current, no growth
    assert vout(vvp, tmp_path, v_sw0_v=0.01, r_sw_ohm=20e3) == pytest.approx(1.5 - 0.04, abs=1e-6)
    # parallel: each chain carries half the load, so the growth is 20 kohm x 0.5 uA = 10 mV a stage
    got = vout(vvp, tmp_path, parallel=1, v_sw0_v=0.01, r_sw_ohm=20e3, i_out_a=1e-6, vin_v=0.5)
    assert got == pytest.approx(1.5 - 2 * 0.02 - 0.025, abs=1e-6)


def test_source_resistance_series_and_parallel(vvp, tmp_path):
    # series: I_in = 5 x 1 uA + 0.5 uA; VIN_pin = 0.3 - 5.5 mV
    f = model(vvp, tmp_path, r_src_ohm=1000, i_out_a=1e-6, i_clk_a=0.5e-6)
    assert float(f["i_in_a"]) == pytest.approx(5.5e-6, rel=1e-6)
    assert float(f["vin_pin_v"]) == pytest.approx(0.2945, abs=1e-6)
    assert float(f["vout_v"]) == pytest.approx(5 * 0.2945 - 0.1, abs=1e-6)
    # parallel: two chains of 2 at 0.5 uA each, I_in = 2 x 3 x 0.5 uA + 0.5 uA
    f = model(vvp, tmp_path, parallel=1, r_src_ohm=1000, i_out_a=1e-6, i_clk_a=0.5e-6)
    assert float(f["i_in_a"]) == pytest.approx(3.5e-6, rel=1e-6)
    assert float(f["vout_v"]) == pytest.approx(3 * 0.2965 - 0.025, abs=1e-6)


def test_limiter_takes_over(vvp, tmp_path):
    f = model(vvp, tmp_path, v_lim_v=1.1)
    assert float(f["vout_v"]) == pytest.approx(1.1, abs=1e-9)
    assert float(f["dickson_v"]) == pytest.approx(1.5, abs=1e-6)
    assert f["set_by"] == "limiter"
    f = model(vvp, tmp_path, v_lim_v=1.6)
    assert float(f["vout_v"]) == pytest.approx(1.5, abs=1e-6)
    assert f["set_by"] == "dickson"


@pytest.mark.parametrize("case", ["model_params_garbled.txt", "model_params_missing.txt",
                                  "no_such_file.txt"])
def test_bad_parameter_files_stop_the_run(vvp, case):
    result, figures = run(vvp, os.path.join(CASES, case))
    assert result.returncode != 0
    assert "vout_v" not in figures


@pytest.mark.parametrize("text", [
    "alpha=0\n",                        # no spaces: one word, not a name = value line
    "alpha = 0 extra\n",               # trailing words
    "alpha = 0.1x\n",                  # trailing characters on the number
    "gain = 2\n",                      # unknown name
])
def test_garbled_lines_stop_the_run(vvp, tmp_path, text):
    lines = [f"{k} = {v!r}\n" for k, v in BASE.items() if k != "alpha"]
    path = tmp_path / "params.txt"
    path.write_text("".join(lines) + text)
    result, figures = run(vvp, path)
    assert result.returncode != 0
    assert "vout_v" not in figures


@pytest.mark.parametrize("change", [{"n_stages": 4.5}, {"n_stages": 3, "parallel": 1},
                                    {"parallel": 2}, {"f_hz": 0}, {"c_f": -1e-12}])
def test_values_outside_their_meaning_stop_the_run(vvp, tmp_path, change):
    params = dict(BASE, **change)
    path = tmp_path / "params.txt"
    path.write_text("".join(f"{k} = {v!r}\n" for k, v in params.items()))
    result, figures = run(vvp, path)
    assert result.returncode != 0
    assert "vout_v" not in figures


def test_repeated_parameter_stops_the_run(vvp, tmp_path):
    path = tmp_path / "params.txt"
    path.write_text("".join(f"{k} = {v!r}\n" for k, v in BASE.items()) + "alpha = 0.2\n")
    result, _ = run(vvp, path)
    assert result.returncode != 0
