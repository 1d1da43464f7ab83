import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
from merge_fingers import NetlistError, merge, value  # noqa: E402

FINGERS = """* nokit cell
.subckt cell a b g vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.3 ps=2.6 w=1 l=0.15
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.29 ps=2.58 w=1 l=0.15
X2 a g b vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.3 ps=2.6 w=1 l=0.15
X3 a b vss sky130_fd_pr__res_high_po_0p35 l=10
C0 a vss 1.5f
.ends
"""


def devices(text):
    return [line for line in text.splitlines() if line.startswith("X")]


def test_parallel_fingers_merge_with_swapped_ends():
    lines = devices(merge(FINGERS))
    fets = [line for line in lines if "fet" in line]
    assert len(fets) == 1
    words = dict(word.split("=") for word in fets[0].split() if "=" in word)
    assert float(words["w"]) == pytest.approx(3.0)
    assert int(words["nf"]) == 3
    assert float(words["ad"]) == pytest.approx(0.29 + 0.29 + 0.29)
    assert float(words["as"]) == pytest.approx(0.3 + 0.5 + 0.3)
    assert any("res_high_po" in line for line in lines)
    assert "C0 a vss 1.5f" in merge(FINGERS)


def test_different_gates_stay_apart():
    text = FINGERS.replace("X2 a g b", "X2 a h b")
    assert len([line for line in devices(merge(text)) if "fet" in line]) == 2


def test_different_lengths_stay_apart():
    text = FINGERS.replace("w=1 l=0.15\nX3", "w=1 l=0.5\nX3")
    assert len([line for line in devices(merge(text)) if "fet" in line]) == 2


def test_suffixes():
    assert value("1.29842k") == pytest.approx(1298.42)
    assert value("2meg") == pytest.approx(2e6)
    assert value("3f") == pytest.approx(3e-15)


def test_garbled_value_fails():
    with pytest.raises(NetlistError):
        merge(FINGERS.replace("w=1 l=0.15\nX1", "w=one l=0.15\nX1"))


def test_truncated_netlist_fails():
    with pytest.raises(NetlistError):
        merge(FINGERS.replace(".ends\n", ""))


def test_missing_width_fails():
    with pytest.raises(NetlistError):
        merge(FINGERS.replace("ps=2.6 w=1 l=0.15\nX1", "ps=2.6 l=0.15\nX1"))
