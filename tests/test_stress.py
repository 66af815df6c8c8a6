"""tools/stress.py: flattening, known worst pair in both orders, refused inputs."""

import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
sys.path.insert(0, HERE)

import stress  # noqa: E402
from signals import write_table  # noqa: E402

DECK = os.path.join(HERE, "cases", "stress_deck.sp")


def flat():
    search = {"deck": DECK, "roots": [], "first": True}
    top, subckts = stress.parse(stress.logical_lines(DECK, search))
    return list(stress.devices(top, subckts))


def test_flattening_names_nets_as_ngspice_does():
    nets = {path: n for path, _m, n in flat()}
    assert nets["xa.xmp"] == {"d": "n2", "g": "n1", "s": "n1", "b": "n1"}
    assert nets["xa.xmn"] == {"d": "n2", "g": "xa.inner", "s": "0", "b": "0"}
    assert nets["xmtop"] == {"d": "n2", "g": "n1", "s": "0", "b": "0"}


def table(tmp_path, n1, n2, inner):
    rows = [(k * 1e-9, a, b, c) for k, (a, b, c) in enumerate(zip(n1, n2, inner))]
    return write_table(tmp_path / "s.dat", ("time", "n1", "n2", "xa.inner"), rows)


def test_worst_pair_either_way(tmp_path):
    # 1.6 V from n1 to GND (the top NMOS's gate) against 1.2 V across the PMOS
    path = table(tmp_path, [0, 1.6, 0.2], [0, 0.4, 1.4], [0, 0, 0])
    volts, device, pair = stress.worst(flat(), stress.read_all(path))
    assert volts == pytest.approx(1.6)
    assert device == "xmtop" and pair == "gs"
    # the other way round: 1.7 V across the PMOS's drain and gate, 1.0 V on the top NMOS
    path = table(tmp_path, [0.2, 1.0, 0.0], [0, -0.7, 0.2], [0, 0, 0])
    volts, device, pair = stress.worst(flat(), stress.read_all(path))
    assert volts == pytest.approx(1.7)
    assert device == "xa.xmp" and pair == "dg"


def test_negative_swing_counts(tmp_path):
    path = table(tmp_path, [0, 0, 0], [0, 0, 0], [0, -1.55, 0])
    volts, device, _pair = stress.worst(flat(), stress.read_all(path))
    assert volts == pytest.approx(1.55)
    assert device == "xa.xmn"


def test_missing_net_is_an_error(tmp_path):
    rows = [(0, 0.1, 0.2), (1e-9, 0.1, 0.2)]
    path = write_table(tmp_path / "m.dat", ("time", "n1", "n2"), rows)
    with pytest.raises(stress.StressError, match="xa.inner"):
        stress.worst(flat(), stress.read_all(path))


def test_garbled_or_absent_table_fails(tmp_path):
    bad = tmp_path / "g.dat"
    bad.write_text("time n1 n2 xa.inner\n0 0.1 zz 0\n")
    assert stress.main(["--deck", DECK, "--tables", str(bad)]) == 1
    assert stress.main(["--deck", DECK, "--tables", str(tmp_path / "none.dat")]) == 1


def test_command_prints_the_figure(tmp_path, capsys):
    path = table(tmp_path, [0, 1.0, 0.2], [0, 0.4, 0.3], [0, 0, 0])
    assert stress.main(["--deck", DECK, "--tables", path]) == 0
    out = capsys.readouterr().out
    assert "vstress_v = 1" in out


def test_worst_over_several_tables_in_both_orders(tmp_path, capsys):
    # one run peaks at 1.6 V (n1 to GND), the other at 1.2 V; either order gives 1.6 V
    high = write_table(tmp_path / "high.dat", ("time", "n1", "n2", "xa.inner"),
                       [(0, 0, 0, 0), (1e-9, 1.6, 0.4, 0), (2e-9, 0.2, 0.2, 0)])
    low = write_table(tmp_path / "low.dat", ("time", "n1", "n2", "xa.inner"),
                      [(0, 0, 0, 0), (1e-9, 1.2, 0.4, 0), (2e-9, 0.2, 0.2, 0)])
    for order in ([high, low], [low, high]):
        assert stress.main(["--deck", DECK, "--tables", *order]) == 0
        assert "vstress_v = 1.6" in capsys.readouterr().out


def test_one_missing_table_of_several_fails(tmp_path):
    good = write_table(tmp_path / "good.dat", ("time", "n1", "n2", "xa.inner"),
                       [(0, 0, 0, 0), (1e-9, 1.0, 0.4, 0)])
    assert stress.main(["--deck", DECK, "--tables", good, str(tmp_path / "none.dat")]) == 1
