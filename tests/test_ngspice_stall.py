import os
import stat
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
from decks import cpu_ticks, ngspice  # noqa: E402
from waves import MeasureError  # noqa: E402

# a stand-in for ngspice: sleeps without CPU time while the count file is below the given number
FAKE = """#!/bin/sh
count=$(cat count 2>/dev/null || echo 0)
count=$((count + 1))
echo $count > count
if [ $count -le {sleeps} ]; then sleep 30; fi
echo "period_ns = 512.5"
"""


def fake_ngspice(tmp_path, monkeypatch, sleeps):
    tools = tmp_path / "tools"
    tools.mkdir()
    script = tools / "ngspice"
    script.write_text(FAKE.format(sleeps=sleeps))
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    deck = tmp_path / "run.sp"
    deck.write_text("title\n.end\n")
    return deck


def test_quick_run_returns_its_values(tmp_path, monkeypatch):
    deck = fake_ngspice(tmp_path, monkeypatch, sleeps=0)
    assert ngspice(deck, tmp_path, stall=1.0, poll=0.2) == {"period_ns": 512.5}
    assert (tmp_path / "count").read_text().strip() == "1"


def test_stalled_run_is_started_again(tmp_path, monkeypatch, capsys):
    deck = fake_ngspice(tmp_path, monkeypatch, sleeps=1)
    assert ngspice(deck, tmp_path, stall=1.0, poll=0.2) == {"period_ns": 512.5}
    assert (tmp_path / "count").read_text().strip() == "2"
    assert "attempt 1 of 3" in capsys.readouterr().out


def test_run_that_always_stalls_fails(tmp_path, monkeypatch):
    deck = fake_ngspice(tmp_path, monkeypatch, sleeps=9)
    with pytest.raises(MeasureError, match="stalled"):
        ngspice(deck, tmp_path, attempts=2, stall=1.0, poll=0.2)
    assert (tmp_path / "count").read_text().strip() == "2"


def test_cpu_ticks_of_a_missing_process():
    assert cpu_ticks(2**22 + 12345) is None
    assert cpu_ticks(os.getpid()) >= 0
