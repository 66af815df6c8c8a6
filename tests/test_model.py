"""tools/model.py: netlist reading (N, C, alpha), the block-run arithmetic (f, I_clk,
V_sw, the trip), err_pct, and inputs that must be refused."""

import math
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.join(HERE, "..")
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, os.path.join(ROOT, "tools"))

import model  # noqa: E402

DENSITY = 1.5e-3   # F/m2, 1.5 fF/um2


def read(case):
    with open(os.path.join(CASES, case)) as handle:
        return model.read_core(handle.read())


@pytest.mark.parametrize("text,value", [("57.7u", 57.7e-6), ("2.7819e-13", 2.7819e-13), ("1meg", 1e6),
                                        ("3f", 3e-15), ("10pF", 10e-12), ("-2m", -2e-3), (".5", 0.5)])
def test_spice_numbers(text, value):
    assert model.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["abc", "", "1..2u", "u5", "nan"])
def test_garbled_numbers_are_refused(text):
    with pytest.raises(model.ModelError):
        model.spice_number(text)


def test_stage_nodes_and_count():
    core = read("model_core.spice")
    nodes = model.stage_nodes(core)
    assert sorted(nodes) == ["xa", "xb", "ya", "yb"]          # auxa's small capacitor left out
    assert nodes["xa"] == ("p1", pytest.approx(200e-12))
    assert nodes["yb"] == ("p1", pytest.approx(200e-12))      # PLUS on the clock, MINUS on the node
    assert model.stage_count(nodes) == 2


def test_stray_ratio_known_answer():
    core = read("model_core.spice")
    ratios = model.stray_ratio(core, model.stage_nodes(core), lambda a: DENSITY * a)
    pump = 300e-15
    # xa: 3 fF to GND and 2 fF to the other phase; 1 fF to its own phase adds to the pump;
    # an NMOS drain of 1 pm2 and 4 um at the kit's zero-bias densities
    nmos_drain = 0.97636e-3 * 1e-12 + 2.5279e-11 * 4e-6
    assert ratios["xa"] == pytest.approx((5e-15 + nmos_drain) / (pump + 1e-15), rel=1e-6)
    # xb: 4 fF, and a PMOS gate 2 um x 0.5 um at 3.9 eps0 / 1.9704 nm
    pmos_gate = 3.9 * 8.854e-12 / 1.9704e-9 * 1e-12
    assert ratios["xb"] == pytest.approx((4e-15 + pmos_gate) / pump, rel=1e-6)
    # ya: a PMOS source of 2 pm2; yb: nothing
    assert ratios["ya"] == pytest.approx(0.86306e-3 * 2e-12 / pump, rel=1e-6)
    assert ratios["yb"] == 0.0


def test_clock_stray():
    core = read("model_core.spice")
    stray = model.clock_stray(core)
    assert stray["p1"] == pytest.approx(50e-15)           # the phase to GND
    assert stray["p2"] == pytest.approx(7e-15)            # to VOUT; 2 fF to xa is a top plate


def test_hierarchical_or_garbled_core_is_refused():
    with pytest.raises(model.ModelError):
        read("model_core_hier.spice")
    with pytest.raises(model.ModelError):
        read("model_core_garbled.spice")
    with pytest.raises(model.ModelError):
        model.read_core("* nothing\n.subckt other A B\nC1 A B 1p\n.ends\n")
    with pytest.raises(model.ModelError):
        model.read_core(".subckt vp_pump_core A B\nXc1 A P1 cap_cmim w=1u l=1u\n")   # no .ends


def test_unbalanced_stage_nodes_are_refused():
    core = model.read_core(".subckt vp_pump_core P1 P2\nXc1 a P1 cap_cmim w=10u l=10u\n"
                           "Xc2 b P1 cap_cmim w=10u l=10u\nXc3 c P2 cap_cmim w=10u l=10u\n.ends\n")
    with pytest.raises(model.ModelError):
        model.stage_count(model.stage_nodes(core))


def square(f, periods=30, steps=64, high=0.3, delay=0.0):
    time, wave = [], []
    for k in range(periods * steps + 1):
        t = k / (f * steps)
        time.append(t)
        phase = ((t - delay) * f) % 1.0
        wave.append(high if phase < 0.5 else 0.0)
    return time, wave


@pytest.mark.parametrize("f", [0.5e6, 2e6])
def test_frequency_known_answer(f):
    time, wave = square(f)
    got = model.frequency(time, wave, 0.15, 2 / f, 28 / f)
    assert got == pytest.approx(f, rel=1e-6)


def test_no_clock_is_an_error():
    time = [k * 1e-8 for k in range(1000)]
    with pytest.raises(model.ModelError):
        model.frequency(time, [0.3] * 1000, 0.15, 0.0, time[-1])


def test_clock_draw_known_answer():
    # 0.30 V source, pin at 0.292 V: 8 uA in; the pump's own 5 x 1 uA leaves 3 uA
    assert model.clock_draw(0.30, 0.292, 4, 1e-6) == pytest.approx(3e-6, rel=1e-9)
    # N + 1, not N: with N = 2 the pump takes 3 uA
    assert model.clock_draw(0.30, 0.292, 2, 1e-6) == pytest.approx(5e-6, rel=1e-9)


def test_v_sw_round_trip():
    n, alpha, f, c = 4, 0.05, 2e6, 10e-12
    vin, v_sw, i_clk, i_out = 0.30, 0.040, 2e-6, 1e-6
    vout = model.dickson(vin, n, alpha, f, c, v_sw, i_clk, i_out)
    # with R_sw the drop at 1 uA is V_sw0 + R_sw x 1 uA
    assert model.dickson(vin, n, alpha, f, c, 0.030, i_clk, i_out, r_sw=10e3) == pytest.approx(vout, abs=1e-12)
    vin_pin = vin - model.R_SRC * ((n + 1) * i_out + i_clk)
    assert model.solve_v_sw(vout, i_out, vin_pin, n, alpha, f, c) == pytest.approx(v_sw, abs=1e-12)
    # known answer: 5 x 0.3 - 4 x 0.05 - 0.1 at no stray and no source resistance
    assert model.solve_v_sw(1.2, 1e-6, 0.3, 4, 0.0, 2e6, 10e-12) == pytest.approx(0.05, abs=1e-12)
    with pytest.raises(model.ModelError):
        model.solve_v_sw(1.2, 1e-6, 0.3, 4, 0.0, 0.0, 10e-12)


def test_switch_drop_line_from_two_points_both_orders():
    # 30 mV at 0.5 uA and 50 mV at 2.5 uA: 20 mV per 2 uA = 10 kohm, 25 mV at no current
    for points in ([(0.5e-6, 0.030), (2.5e-6, 0.050)], [(2.5e-6, 0.050), (0.5e-6, 0.030)]):
        v0, r = model.fit_switch_drop(points)
        assert v0 == pytest.approx(0.025, abs=1e-12)
        assert r == pytest.approx(10e3, rel=1e-9)
    # a drop that falls with current gives a negative slope, not its magnitude
    assert model.fit_switch_drop([(0.5e-6, 0.050), (2.5e-6, 0.030)])[1] == pytest.approx(-10e3, rel=1e-9)
    with pytest.raises(model.ModelError):
        model.fit_switch_drop([(1.0e-6, 0.03), (1.1e-6, 0.04)])      # currents too close
    with pytest.raises(model.ModelError):
        model.fit_switch_drop([(1.0e-6, 0.03)])


def test_err_pct_both_orders():
    assert model.err_pct(0.95, 1.00) == pytest.approx(5.0)
    assert model.err_pct(1.05, 1.00) == pytest.approx(5.0)
    assert model.err_pct(1.00, 0.80) == pytest.approx(25.0)       # against the transistors, not the model
    assert model.err_pct(0.80, 1.00) == pytest.approx(20.0)
    for bad in (0.0, -0.1, float("nan")):
        with pytest.raises(model.ModelError):
            model.err_pct(1.0, bad)


def ramp_trip(v_trip, hold=0.5, t_hold=40e-6, rate=2e3, det_high_at_start=False):
    time, vo, det = [], [], []
    for k in range(0, 4001):
        t = k * 100e-9
        v = hold if t < t_hold else hold + rate * (t - t_hold)
        time.append(t)
        vo.append(v)
        det.append(v if (v > v_trip or det_high_at_start) else 0.0)
    return time, vo, det


def test_trip_known_answer():
    time, vo, det = ramp_trip(0.913)
    assert model.trip_voltage(time, vo, det, 40e-6) == pytest.approx(0.913, abs=0.3e-3)


def test_trip_after_a_low_band_is_refused_with_its_bands():
    # DET high at the hold and up to 0.77 V, low to 1.138 V, then high: the limiter is on
    # below its trip (the monitor at ss 0 C in the model bench's block run)
    time, vo, det = ramp_trip(1.138)
    det = [v if (v < 0.77 or v > 1.138) else 0.0 for v in vo]
    with pytest.raises(model.ModelError, match=r"high 0\.500-0\.770 V, low 0\.770-1\.13[89] V, high 1\.13[89]"):
        model.trip_voltage(time, vo, det, 40e-6)


def test_trip_below_the_hold_or_never_is_an_error():
    time, vo, det = ramp_trip(0.913, det_high_at_start=True)
    with pytest.raises(model.ModelError):
        model.trip_voltage(time, vo, det, 40e-6)
    time, vo, det = ramp_trip(5.0)
    with pytest.raises(model.ModelError):
        model.trip_voltage(time, vo, det, 40e-6)


def test_parse_figures():
    text = "mode = series\nvout_v = 1.25\nvin_pin_v = 0.29\n$finish called\n"
    assert model.parse_figures(text, ("vout_v", "vin_pin_v")) == {"vout_v": 1.25, "vin_pin_v": 0.29}
    with pytest.raises(model.ModelError):
        model.parse_figures(text, ("vout_v", "dickson_v"))                 # missing
    with pytest.raises(model.ModelError):
        model.parse_figures("vout_v = 1.2x\n", ("vout_v",))               # garbled
    with pytest.raises(model.ModelError):
        model.parse_figures("vout_v = 1\nvout_v = 2\n", ("vout_v",))     # twice
    with pytest.raises(model.ModelError):
        model.parse_figures("vout_v = nan\n", ("vout_v",))


def test_params_round_trip_through_the_sv_model(tmp_path):
    params = {"vin_v": 0.3, "r_src_ohm": 1000, "n_stages": 4, "parallel": 0, "alpha": 0.05,
              "f_hz": 2e6, "c_f": 10e-12, "v_sw0_v": 0.03, "r_sw_ohm": 10e3, "i_clk_a": 2e-6, "v_lim_v": 1.3,
              "i_out_a": 1e-6}
    path = str(tmp_path / "model.params")
    model.write_params(path, params)
    figures = model.run_model(str(tmp_path), ROOT, path)
    expect = model.dickson(0.3, 4, 0.05, 2e6, 10e-12, 0.03, 2e-6, 1e-6, r_sw=10e3)
    assert figures["vout_v"] == pytest.approx(expect, abs=2e-6)
    assert figures["limited"] == 0.0
    params["v_lim_v"] = 0.9
    model.write_params(path, params)
    figures = model.run_model(str(tmp_path), ROOT, path)
    assert figures["vout_v"] == pytest.approx(0.9, abs=1e-6) and figures["limited"] == 1.0


def test_model_fails_on_a_garbled_parameter_file(tmp_path):
    with pytest.raises(model.ModelError):
        model.run_model(str(tmp_path), ROOT, os.path.join(CASES, "model_params_garbled.txt"))


def test_bench_without_signoff_environment_fails():
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "model.py")], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "err_pct" not in result.stdout


def test_block_deck_carries_the_top_levels_vin_decoupling():
    """The block run wires the blocks itself, so it repeats the top level's VIN decoupling:
    every decoupling device of netlist/velvet_pump.spice (XCdec*, XCmos*) must be in it,
    with VIN as vinp and GND as 0."""
    with open(os.path.join(ROOT, "netlist", "velvet_pump.spice")) as handle:
        top = [line.split() for line in handle if line.startswith(("XCdec", "XCmos"))]
    assert len(top) == 8
    deck = model.pump_deck("header.spice", "cells.spice", ROOT, 0.30, 27, 0.80, "pump.dat")
    block = [line.split() for line in deck.splitlines() if line.startswith(("XCdec", "XCmos"))]
    rename = {"VIN": "vinp", "GND": "0"}
    assert sorted(block) == sorted([[rename.get(w, w) for w in words] for words in top])
