import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "doc"))
from wiring_table import PAIRS, main, rows, wiring  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def test_known_totals():
    totals = wiring(os.path.join(CASES, "wiring_small.spice"))
    assert totals["outp"] == pytest.approx(2.75e-15)
    assert totals["outn"] == pytest.approx(1.75e-15)
    assert totals["inp"] == pytest.approx(0.3e-15)
    assert totals["vss"] == pytest.approx(4.0e-15)


def test_device_capacitors_are_not_wiring():
    totals = wiring(os.path.join(CASES, "wiring_small.spice"))
    assert totals["outn"] < 2e-15


def test_pairs_keep_their_order(monkeypatch):
    totals = {"outp": 2e-15, "outn": 1e-15}
    monkeypatch.setitem(PAIRS, "small", [("outp", "outn")])
    assert rows("small", totals) == [("outp", "outn", pytest.approx(2.0), pytest.approx(1.0))]
    monkeypatch.setitem(PAIRS, "small", [("outn", "outp")])
    assert rows("small", totals) == [("outn", "outp", pytest.approx(1.0), pytest.approx(2.0))]


def test_missing_net_fails(monkeypatch):
    monkeypatch.setitem(PAIRS, "small", [("outp", "outq")])
    with pytest.raises(ValueError):
        rows("small", {"outp": 1e-15})


def test_garbled_value_fails():
    with pytest.raises(ValueError):
        wiring(os.path.join(CASES, "wiring_garbled.spice"))


def test_missing_folder_fails(tmp_path, capsys):
    assert main([str(tmp_path / "none")]) == 1
    assert "wiring_table" in capsys.readouterr().err
