import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
from estimate import count_noise_cycles, period_modulation, relative_distance_pct  # noqa: E402
from waves import MeasureError  # noqa: E402

PERIOD = 511e-9


def modulated_edges(count, frequency, amplitude, phase=0.0, drift=0.0):
    """Rising edges of a clock whose period follows a tone at the middle of each period."""
    edges = [0.0]
    for index in range(count):
        middle = edges[-1] + PERIOD / 2
        edges.append(edges[-1] + PERIOD + index * drift + amplitude * math.cos(2 * math.pi * frequency * middle + phase))
    return np.array(edges)


@pytest.mark.parametrize("phase", [0.0, 1.0, 2.5, -2.0])
def test_amplitude_known_answer(phase):
    frequency = (1 + 1 / 8) / PERIOD
    mean, amplitude = period_modulation(modulated_edges(8, frequency, 3e-9, phase), frequency)
    assert mean == pytest.approx(PERIOD, rel=1e-4)
    assert amplitude == pytest.approx(3e-9, rel=0.02)


def test_tone_below_the_slow_clock_and_slight_drift():
    frequency = (1 - 1 / 10) / PERIOD
    edges = modulated_edges(10, frequency, 1.5e-9, 0.7, drift=0.005e-9)
    _, amplitude = period_modulation(edges, frequency)
    assert amplitude == pytest.approx(1.5e-9, rel=0.03)


def test_unmodulated_clock_reads_zero():
    frequency = (1 + 1 / 8) / PERIOD
    _, amplitude = period_modulation(modulated_edges(8, frequency, 0.0), frequency)
    assert amplitude < 1e-12


def test_partial_sweep_fails():
    frequency = (1 + 1 / 16) / PERIOD
    with pytest.raises(MeasureError):
        period_modulation(modulated_edges(8, frequency, 3e-9), frequency)


def test_tone_far_from_the_clock_fails():
    frequency = 1.5 / PERIOD
    with pytest.raises(MeasureError):
        period_modulation(modulated_edges(8, frequency, 3e-9), frequency)


def test_garbled_edges_fail():
    frequency = (1 + 1 / 8) / PERIOD
    edges = modulated_edges(8, frequency, 3e-9)
    with pytest.raises(MeasureError):
        period_modulation(edges[:4], frequency)
    with pytest.raises(MeasureError):
        period_modulation(edges[::-1], frequency)
    broken = edges.copy()
    broken[3] = np.nan
    with pytest.raises(MeasureError):
        period_modulation(broken, frequency)
    with pytest.raises(MeasureError):
        period_modulation(edges, 0.0)


def test_count_noise_cycles():
    assert count_noise_cycles(2.362e-9, 31.25e-9) == pytest.approx(0.2, rel=1e-3)
    with pytest.raises(MeasureError):
        count_noise_cycles(float("nan"), 31.25e-9)
    with pytest.raises(MeasureError):
        count_noise_cycles(2e-9, 0.0)


def test_relative_distance_in_both_orders():
    assert relative_distance_pct(518.2e-9, 511.0e-9) == pytest.approx(1.409, rel=1e-3)
    assert relative_distance_pct(511.0e-9, 518.2e-9) == pytest.approx(1.389, rel=1e-3)
    with pytest.raises(MeasureError):
        relative_distance_pct(float("nan"), 511e-9)
    with pytest.raises(MeasureError):
        relative_distance_pct(511e-9, 0.0)


def test_muted_deck(tmp_path):
    from jitter import muted

    path = tmp_path / "noise.sp"
    path.write_text("title\n.param mute=0\nvmute mute 0 {mute*vdd}\nwrdata noise.dat x\nwrdata np_noise.dat y\n")
    text = muted(path, ["noise", "np_noise"]).read_text()
    assert ".param mute=1\n" in text and ".param mute=0" not in text
    assert "wrdata noise_mute.dat x" in text and "wrdata np_noise_mute.dat y" in text
    path.write_text("title\n.param mute=0 other=1\nwrdata noise.dat x\n")
    with pytest.raises(MeasureError):
        muted(path, ["noise"])
