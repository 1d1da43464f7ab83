import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
from estimate import jitter_estimate, mean_ramp_slope, noise_rms, ramp_slope, trim_search, window_cycles  # noqa: E402
from waves import MeasureError  # noqa: E402


def test_white_noise_band():
    freq = np.logspace(4, 9, 501)
    density = np.full_like(freq, 1e-6)
    assert noise_rms(freq, density, 0.2e6, 100e6) == pytest.approx(1e-6 * math.sqrt(99.8e6), rel=1e-6)


def test_band_edges_are_honoured():
    freq = np.array([1e5, 1e6, 2e6, 1e7])
    density = np.array([0.0, 0.0, 2e-6, 2e-6])
    assert noise_rms(freq, density, 2e6, 1e7) == pytest.approx(2e-6 * math.sqrt(8e6), rel=1e-9)
    assert noise_rms(freq, density, 1e5, 1e6) == 0.0


def test_band_outside_sweep_fails():
    freq = np.logspace(5, 8, 31)
    with pytest.raises(MeasureError):
        noise_rms(freq, np.ones_like(freq), 1e4, 1e8)


def test_garbled_spectrum_fails():
    freq = np.logspace(5, 8, 31)
    density = np.ones_like(freq)
    density[3] = np.nan
    with pytest.raises(MeasureError):
        noise_rms(freq, density, 2e5, 1e8)
    with pytest.raises(MeasureError):
        noise_rms(freq[::-1], np.ones_like(freq), 2e5, 1e8)
    with pytest.raises(MeasureError):
        noise_rms(freq[:5], np.ones(4), 2e5, 1e8)


def triangle(time, slope_up, slope_down, low, high):
    value, level, rising = [], low, True
    for step in np.diff(time, prepend=time[0]):
        level += step * (slope_up if rising else -slope_down)
        if level >= high:
            level, rising = high, False
        elif level <= low:
            level, rising = low, True
        value.append(level)
    return np.array(value)


def test_ramp_slope_rising_and_falling():
    time = np.linspace(0, 2e-6, 20001)
    wave = triangle(time, 0.44e6, 0.44e6, -0.06, 0.06)
    assert ramp_slope(time, wave, -0.04, 0.04) == pytest.approx(0.44e6, rel=1e-3)
    assert ramp_slope(time, -wave, -0.04, 0.04) == pytest.approx(0.44e6, rel=1e-3)


def test_ramp_slope_takes_first_ramp():
    time = np.linspace(0, 2e-6, 20001)
    wave = triangle(time, 0.3e6, 0.9e6, -0.06, 0.06)
    assert ramp_slope(time, wave, -0.04, 0.04) == pytest.approx(0.3e6, rel=1e-3)


def test_ramp_slope_by_direction_in_both_orders():
    time = np.linspace(0, 2e-6, 20001)
    wave = triangle(time, 0.3e6, 0.9e6, -0.06, 0.06)
    for signal, up, down in ((wave, 0.3e6, 0.9e6), (-wave, 0.9e6, 0.3e6)):
        assert ramp_slope(time, signal, -0.04, 0.04, "rising") == pytest.approx(up, rel=1e-3)
        assert ramp_slope(time, signal, -0.04, 0.04, "falling") == pytest.approx(down, rel=1e-3)
        assert mean_ramp_slope(time, signal, -0.04, 0.04) == pytest.approx(0.6e6, rel=1e-3)
    with pytest.raises(MeasureError):
        ramp_slope(time, wave, -0.04, 0.04, "up")


def test_mean_ramp_slope_needs_both_ramps():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(MeasureError):
        mean_ramp_slope(time, 0.1e6 * time - 0.05, -0.04, 0.04)


def test_ramp_slope_without_ramp_fails():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasureError):
        ramp_slope(time, np.zeros_like(time), -0.04, 0.04)
    with pytest.raises(MeasureError):
        ramp_slope(time, np.zeros_like(time), 0.04, -0.04)


def test_trim_search_finds_target_code():
    periods = {code: 500e-9 * 26 / (16 + code) for code in range(32)}
    code, tried = trim_search(periods.get, 31.25e-9, 32)
    assert code == 10
    assert list(tried) == [16, 8, 12, 10, 11]


def test_trim_search_counts_as_the_logic():
    # 31.2 cycles a window reads as 32 at a fifth of the reference phases, so the logic can keep the bit
    periods = {code: 31.25e-9 * (31.2 if code <= 29 else 30.9) / 2 for code in range(32)}
    code, _ = trim_search(periods.get, 31.25e-9, 32)
    assert code == 29
    assert window_cycles(periods[29], 31.25e-9) == pytest.approx(31.2)


def test_trim_search_keeps_slow_codes():
    def period(code):
        return 1e-6 * 26 / (16 + code)

    code, _ = trim_search(period, 31.25e-9, 32)
    assert code == 31
    code, _ = trim_search(lambda code: 100e-9, 31.25e-9, 32)
    assert code == 0


def test_trim_search_rejects_missing_period():
    with pytest.raises(MeasureError):
        trim_search(lambda code: float("nan"), 31.25e-9, 32)


def test_jitter_estimate():
    assert jitter_estimate(4.6e-3, 0.435e6) == pytest.approx(14.95e-9, rel=1e-3)
    with pytest.raises(MeasureError):
        jitter_estimate(0.0, 0.435e6)
    with pytest.raises(MeasureError):
        jitter_estimate(4.6e-3, -0.435e6)
