"""tools/sweeps.py: PCE, trim step means, the model's parameter file and held point, collect."""

import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.join(HERE, "..")
sys.path.insert(0, os.path.join(ROOT, "tools"))
sys.path.insert(0, HERE)

import sweeps  # noqa: E402
import trim  # noqa: E402
from signals import write_table  # noqa: E402

CASES = os.path.join(HERE, "cases")


# ---------------------------------------------------------------- PCE

def test_pce_known_answer_and_order():
    assert sweeps.pce_pct(1.0, 5e-6, 0.5, 20e-6) == pytest.approx(50.0)
    # output and input swapped read differently (a factor of 4 here)
    assert sweeps.pce_pct(0.5, 5e-6, 1.0, 20e-6) == pytest.approx(12.5)


def test_pce_refuses_no_input_power():
    with pytest.raises(sweeps.SweepError):
        sweeps.pce_pct(1.0, 5e-6, 0.5, 0.0)
    with pytest.raises(sweeps.SweepError):
        sweeps.pce_pct(1.0, 5e-6, 0.5, -20e-6)


# ---------------------------------------------------------------- trim step means

def search_table(path, codes, level, stop=None):
    """A search through codes: VOUT settles to level(code) 1 us into each dwell, with a 0.3 V
    spike at each dwell's start (a window taken at a dwell's start, not its end, reads high)."""
    stop = trim.dwell_end(len(codes) - 1) if stop is None else stop
    rows = []
    for k, code in enumerate(codes):
        t0, t1 = trim.dwell_start(k), trim.dwell_end(k)
        samples = 120                               # samples a dwell, the last at its end
        for j in range(0 if k == 0 else 1, samples + 1):
            t = t0 + j * (t1 - t0) / samples
            if t <= stop * (1 + 1e-9):
                rows.append((t, level(code) + (0.3 if t - t0 < 1e-6 else 0.0)))
    return write_table(path, ("time", "vo"), rows)


def test_trim_means_known_answer(tmp_path):
    means = sweeps.trim_step_means(search_table(tmp_path / "s.dat", trim.COARSE, lambda c: 1.0 + 0.01 * c),
                                   trim.COARSE)
    assert sorted(means) == list(trim.COARSE)
    for code, m in means.items():
        assert m == pytest.approx(1.0 + 0.01 * code, abs=1e-6)


def test_trim_means_falling_code_order(tmp_path):
    means = sweeps.trim_step_means(search_table(tmp_path / "s.dat", trim.COARSE, lambda c: 1.2 - 0.02 * c),
                                   trim.COARSE)
    assert means[0] == pytest.approx(1.2, abs=1e-6)
    assert means[15] == pytest.approx(0.9, abs=1e-6)


def test_trim_search_means_coarse_then_fine(tmp_path):
    level = lambda c: 1.02 + 0.0135 * c                # 1.10 V between codes 4 and 8
    search_table(tmp_path / "coarse.dat", trim.COARSE, level)
    (tmp_path / "fine").mkdir()
    search_table(tmp_path / "fine" / "fine.dat", [5, 6, 7], level)
    means = sweeps.trim_search_means(str(tmp_path))
    assert sorted(means) == [0, 4, 5, 6, 7, 8, 12, 15]
    assert means[6] == pytest.approx(level(6), abs=1e-6)
    # the fine table missing where the coarse means call for it
    os.remove(tmp_path / "fine" / "fine.dat")
    with pytest.raises(sweeps.SweepError, match="no fine.dat"):
        sweeps.trim_search_means(str(tmp_path))


def test_trim_means_refuse_short_missing_garbled(tmp_path):
    short = search_table(tmp_path / "short.dat", trim.COARSE, lambda c: 1.0, stop=trim.dwell_end(2))
    for path in (short, tmp_path / "none.dat", os.path.join(CASES, "trim_search_garbled.dat")):
        with pytest.raises(sweeps.SweepError):
            sweeps.trim_step_means(str(path), trim.COARSE)
    with pytest.raises(sweeps.SweepError, match="no coarse.dat"):
        sweeps.trim_search_means(str(tmp_path))


# ---------------------------------------------------------------- the model's parameters

def test_params_read():
    p = sweeps.read_params(os.path.join(CASES, "sweep_params_test.txt"))
    assert p["f_hz"] == 1e6 and p["c_f"] == 10e-12 and p["n_stages"] == 4


@pytest.mark.parametrize("name", ["sweep_params_garbled.txt", "sweep_params_missing.txt", "no_such_file.txt"])
def test_params_refused(name):
    with pytest.raises(sweeps.SweepError):
        sweeps.read_params(os.path.join(CASES, name))


def test_params_repeated_refused(tmp_path):
    text = open(os.path.join(CASES, "sweep_params_test.txt")).read() + "alpha = 0.1\n"
    (tmp_path / "p.txt").write_text(text)
    with pytest.raises(sweeps.SweepError):
        sweeps.read_params(str(tmp_path / "p.txt"))


def test_missing_model_fails_clearly(tmp_path):
    with pytest.raises(sweeps.SweepError, match="model/velvet_pump.sv"):
        sweeps.Model(str(tmp_path / "w"), root=str(tmp_path))


class Equations:
    """The model's equations (model/velvet_pump.sv's header) for the held-point solve."""

    def eval(self, p):
        n_par = 2.0 if p["parallel"] else 1.0
        n = p["n_stages"] / n_par
        i_chain = p["i_out_a"] / n_par
        i_in = (n + 1) * i_chain * n_par + p["i_clk_a"]
        vpin = p["vin_v"] - p["r_src_ohm"] * i_in
        d = vpin + n * (vpin / (1 + p["alpha"]) - p["v_sw0_v"] - p["r_sw_ohm"] * i_chain) - n * i_chain / (2 * p["f_hz"] * p["c_f"])
        return {"i_in_a": i_in, "vin_pin_v": vpin, "dickson_v": d, "v_lim_v": p["v_lim_v"],
                "vout_v": min(d, p["v_lim_v"]), "limited": float(p["v_lim_v"] < d)}


def test_held_point_known_answer():
    base = sweeps.read_params(os.path.join(CASES, "sweep_params_test.txt"))
    # parallel, VIN 0.5: Dickson = 3 * 0.5 - I / (2 f C) = 1.0 at I = 10 uA; I_in = 3 I
    got = sweeps.held_point(Equations(), base, 0.5, 1.0, True)
    assert got["i_out_a"] == pytest.approx(10e-6, rel=1e-6)
    assert got["pce_pct"] == pytest.approx(100 * 1.0 / (0.5 * 3), rel=1e-6)
    # series at the same VIN: Dickson = 5 * 0.5 - 4 I / (2 f C) = 1.0 at I = 7.5 uA
    got = sweeps.held_point(Equations(), base, 0.5, 1.0, False)
    assert got["i_out_a"] == pytest.approx(7.5e-6, rel=1e-6)
    # a pump below the held voltage at no load gives no point
    assert sweeps.held_point(Equations(), base, 0.3, 1.0, True) is None


def test_real_model_load_point(tmp_path):
    """The SV model itself (Icarus) at the test parameters: series, 1 uA at 0.3 V gives
    5 * 0.3 - 4 * 1u / (2 * 1 MHz * 10 pF) = 1.3 V."""
    model = sweeps.Model(str(tmp_path / "w"))
    base = sweeps.read_params(os.path.join(CASES, "sweep_params_test.txt"))
    got = sweeps.model_point(model, base, 0.3, 1e-6, False)
    assert got["vout_v"] == pytest.approx(1.3, abs=1e-5)
    assert got["pce_pct"] == pytest.approx(100 * 1.3 * 1e-6 / (0.3 * 5e-6), rel=1e-5)


# ---------------------------------------------------------------- collect

LOG = ("Not a sign-off.\n"
       "low_range tt iload=1u vdd=0.3: m_vout_v=0.8761, vout_v=0.8761, dvdt_mv_us=-1.25\n"
       "row low_range_vout, met on the schematic: 0.8761 V (at least 0.8) at tt iload=1u vdd=0.3\n")


def test_sim_log_known_answer():
    got, note = sweeps.parse_sim_log(LOG, "low_range", "tt")
    assert got["vout_v"] == 0.8761 and got["dvdt_mv_us"] == -1.25 and note == ""
    assert sweeps.parse_sim_log(LOG, "low_range", "ff_hot") == ({}, "")


def test_sim_log_run_without_figures():
    text = "startup tt vdd=0.22: the measure t070 found nothing, and other figures rest on it; see x/run.log\n"
    got, note = sweeps.parse_sim_log(text, "startup", "tt")
    assert got == {} and note.startswith("the measure t070 found nothing")


@pytest.mark.parametrize("bad", ["vout_v=0.87x", "vout_v 0.87", "=0.87"])
def test_sim_log_garbled(bad):
    with pytest.raises(sweeps.SweepError):
        sweeps.parse_sim_log(f"low_range tt vdd=0.3: m_vout_v=0.8, {bad}\n", "low_range", "tt")


def test_sim_log_two_runs_refused():
    with pytest.raises(sweeps.SweepError):
        sweeps.parse_sim_log(LOG + LOG, "low_range", "tt")


def test_collect_records_a_missing_figure(tmp_path):
    out = str(tmp_path)
    with open(os.path.join(out, "low_0p2.log"), "w") as handle:
        handle.write("low_range tt iload=0.2u vdd=0.3: vout_v=0.912, fclk_mhz=1.9\n")
    with open(os.path.join(out, "start_0p22.log"), "w") as handle:
        handle.write("startup tt vdd=0.22: the measure t070 found nothing, and other figures rest on it\n")
    rows = {(r[0], r[5]): r for r in sweeps.collect(out)}
    assert rows[("low_0p2", "vout_v")][6] == "0.912"
    assert rows[("low_0p2", "dvdt_mv_us")][6] == "none"
    assert rows[("start_0p22", "t070_us")][6] == "none"
    assert "found nothing" in rows[("start_0p22", "t070_us")][7]
    assert rows[("low_1", "-")][7] == "not run"
    assert os.path.isfile(os.path.join(out, "points.csv"))


SHORT = "model tt vdd=0.3: n_stages=4, alpha=0.058, v_lim_v=1.1747 and 3 more\n"


def test_sim_log_shortened_line():
    got, note = sweeps.parse_sim_log(SHORT, "model", "tt")
    assert got == {"n_stages": 4.0, "alpha": 0.058, "v_lim_v": 1.1747}
    assert note.startswith(sweeps.SHORTENED) and "3 more" in note


def test_collect_reads_a_shortened_line_from_the_run_log(tmp_path):
    out = str(tmp_path)
    with open(os.path.join(out, "model_tt.log"), "w") as handle:
        handle.write(SHORT)
    run = os.path.join(out, "model_tt", "spec", "model", "tt_vdd_0.3")
    os.makedirs(run)
    with open(os.path.join(run, "command.log"), "w") as handle:
        handle.write("alpha = 0.9\nvout_model_v = 1.1422\nvout_t_v = 1.0902\nerr_pct = 4.764\n")
    rows = {(r[0], r[5]): r for r in sweeps.collect(out)}
    assert rows[("model_tt", "vout_model_v")][6] == "1.1422"
    assert rows[("model_tt", "vout_t_v")][6] == "1.0902"
    assert rows[("model_tt", "err_pct")][6] == "4.764"


def test_collect_shortened_line_without_run_log(tmp_path):
    out = str(tmp_path)
    with open(os.path.join(out, "model_tt.log"), "w") as handle:
        handle.write(SHORT)
    rows = {(r[0], r[5]): r for r in sweeps.collect(out)}
    assert rows[("model_tt", "err_pct")][6] == "none"
    assert sweeps.SHORTENED in rows[("model_tt", "err_pct")][7]
    assert "0 run logs" in rows[("model_tt", "err_pct")][7]
