import os
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
from waves import MeasureError, read_table  # noqa: E402
from whole_post import whole_figures  # noqa: E402

VDD = 1.8
CASES = Path(__file__).parent / "cases"


def square(time, period, start, duty=0.5, rise=2e-9):
    phase = np.mod(time - start, period) / period
    level = np.where(phase < duty, VDD, 0.0)
    level[time < start] = 0.0
    return level


def step(time, at, before, after):
    return np.where(time < at, before, after)


def make_table(period=500e-9, release=1e-6, ready_edge=13, bits=None, current=500e-6):
    time = np.arange(0, 20e-6, 1e-9)
    slow = square(time, period, release + period / 2)
    first_edge = release + period / 2
    ready_time = first_edge + (ready_edge - 1) * period + 100e-9
    table = {
        "time": time,
        "slow": slow,
        "rst": step(time, release, VDD, 0.0),
        "ready": step(time, ready_time, 0.0, VDD),
        "vdd": np.full_like(time, VDD),
        "isup": np.full_like(time, current),
    }
    bit = np.zeros_like(time)
    if bits is not None:
        edges = first_edge + np.arange(ready_edge, ready_edge + len(bits)) * period
        for edge, value in zip(edges, bits):
            bit[(time >= edge + 1e-9) & (time < edge + period + 1e-9)] = VDD * value
    table["bit"] = bit
    return table


def test_known_answers():
    pattern = [0, 1, 1, 0, 1, 0, 0, 0, 1, 1, 1, 0, 1, 0, 1, 1]
    result = whole_figures(make_table(bits=pattern), VDD)
    assert result["settle_periods"] == 13
    assert result["fslow_mhz"] == pytest.approx(2.0, rel=1e-3)
    assert result["bit_edges"] == sum(a != b for a, b in zip(pattern[1:], pattern[:-1]))
    assert result["power_mw"] == pytest.approx(0.9, rel=1e-3)


def test_period_and_settle_scale():
    result = whole_figures(make_table(period=250e-9, ready_edge=7), VDD)
    assert result["fslow_mhz"] == pytest.approx(4.0, rel=1e-3)
    assert result["settle_periods"] == 7


def test_constant_bit_has_no_edges():
    result = whole_figures(make_table(bits=[1] * 16), VDD)
    assert result["bit_edges"] == 0


def test_ready_never_rises_fails():
    table = make_table()
    table["ready"] = np.zeros_like(table["time"])
    with pytest.raises(MeasureError):
        whole_figures(table, VDD)


def test_short_record_fails():
    table = make_table()
    keep = table["time"] < 10e-6
    with pytest.raises(MeasureError):
        whole_figures({name: value[keep] for name, value in table.items()}, VDD)


def test_reset_never_released_fails():
    table = make_table()
    table["rst"] = np.full_like(table["time"], VDD)
    with pytest.raises(MeasureError):
        whole_figures(table, VDD)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_table(tmp_path / "absent.dat", ["time"])


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "whole.dat"
    path.write_text("time slow\n0 0\n1e-9 zero\n")
    with pytest.raises(MeasureError):
        read_table(path, ["time", "slow"])


def test_truncated_row_fails(tmp_path):
    path = tmp_path / "whole.dat"
    path.write_text("time slow\n0 0\n1e-9\n")
    with pytest.raises(MeasureError):
        read_table(path, ["time", "slow"])


def test_missing_column_fails(tmp_path):
    path = tmp_path / "whole.dat"
    path.write_text("time slow\n0 0\n1e-9 1\n")
    with pytest.raises(MeasureError):
        read_table(path, ["time", "slow", "bit"])


def with_trim_and_mute(table, code, mute_edge, period=500e-9, release=1e-6):
    first_edge = release + period / 2
    mute_time = first_edge + (mute_edge - 1) * period + 100e-9
    for bit in range(5):
        table[f"t{bit}"] = np.full_like(table["time"], VDD * ((code >> bit) & 1))
    table["mute"] = step(table["time"], mute_time, VDD, 0.0)
    return table


def test_trim_code_and_mute_known_answers():
    result = whole_figures(with_trim_and_mute(make_table(), code=0b10110, mute_edge=13), VDD)
    assert result["trim_code"] == 22
    assert result["mute_periods"] == 13
    result = whole_figures(with_trim_and_mute(make_table(), code=0b01101, mute_edge=14), VDD)
    assert result["trim_code"] == 13
    assert result["mute_periods"] == 14


def test_mute_never_falls_fails():
    table = with_trim_and_mute(make_table(), code=16, mute_edge=13)
    table["mute"] = np.full_like(table["time"], VDD)
    with pytest.raises(MeasureError):
        whole_figures(table, VDD)


def with_drops(table, under=(), over=(), period=500e-9, release=1e-6, ready_edge=13):
    """ready as trng_cal drives it when the windows after ready numbered in under close below 30
    counts (ready falls 100 ns after the close) or those in over pass 35 (ready falls 0.9 us into
    the window); it rises again 100 ns after the close of the next good window."""
    time = table["time"]
    first_edge = release + period / 2
    close = [first_edge + (ready_edge - 1 + 2 * window) * period + 100e-9 for window in range(12)]
    ready = table["ready"].copy()
    for window in sorted(set(under) | set(over)):
        fall = close[window] if window in under else close[window - 1] + 0.9e-6
        good = next(later for later in range(window + 1, 12) if later not in under and later not in over)
        ready[(time >= fall) & (time < close[good])] = 0.0
    table["ready"] = ready
    return table


@pytest.mark.parametrize("under, over, drops", [((), (), 0), ((1,), (), 1), ((8,), (), 1), ((3, 4), (), 2),
                                                ((), (6,), 1), ((2, 5), (6,), 3), ((9,), (10,), 0)])
def test_ready_drops_known_answers(under, over, drops):
    result = whole_figures(with_drops(make_table(), under, over), VDD)
    assert result["ready_drops"] == drops
    assert result["windows_after_ready"] == 8
    assert result["settle_periods"] == 13


def test_ready_drops_from_case_table():
    # windows 2 and 5 close under 30, window 6 right after 5 and window 8 pass 35
    names = ["time", "slow", "bit", "ready", "rst", "vdd", "isup"]
    result = whole_figures(read_table(CASES / "whole_drops.dat", names), VDD)
    assert (result["ready_drops"], result["windows_after_ready"]) == (4, 8)
    assert result["settle_periods"] == 13
    assert result["fslow_mhz"] == pytest.approx(2.0, rel=1e-3)


def test_ready_drops_with_garbled_ready_fails(tmp_path):
    text = (CASES / "whole_drops.dat").read_text().splitlines()
    text[40] = " ".join(text[40].split()[:3] + ["high"] + text[40].split()[4:])
    path = tmp_path / "whole.dat"
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(MeasureError):
        read_table(path, ["time", "slow", "bit", "ready", "rst", "vdd", "isup"])
