import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from model.edges import (Loop, ModelError, Ring, Tone, crossing_noise, crossing_times, folded_power,  # noqa: E402
                         raw_bits, rising_edges)

LOOP = Loop(threshold=0.05, delay=5e-9, slope=0.4e6)


def test_noiseless_period():
    times, sign = crossing_times(np.zeros(41), LOOP)
    assert LOOP.period == pytest.approx(4 * 0.05 / 0.4e6 + 20e-9)
    assert np.diff(times) == pytest.approx(np.full(40, LOOP.period / 2), rel=1e-12)
    assert sign[0] == 1 and sign[1] == -1


def test_common_noise_leaves_the_period():
    times, _ = crossing_times(np.full(41, 5e-3), LOOP)
    assert np.diff(times) == pytest.approx(np.full(40, LOOP.period / 2), rel=1e-12)


def test_noise_with_the_ramp_shortens_each_half():
    noise = 5e-3 * np.where(np.arange(41) % 2 == 0, 1.0, -1.0)
    times, _ = crossing_times(noise, LOOP)
    assert np.diff(times) == pytest.approx(np.full(40, LOOP.period / 2 - 2 * 5e-3 / LOOP.slope), rel=1e-12)


def test_white_noise_accumulates_as_sqrt3_and_sqrt7():
    sigma = 2e-3
    unit = math.sqrt(2) * sigma / LOOP.slope
    noise = crossing_noise(400001, sigma, 2 / LOOP.period, np.random.default_rng(5))
    edges = rising_edges(noise, LOOP)
    period = np.diff(edges)
    window = edges[2:] - edges[:-2]
    assert np.mean(period) == pytest.approx(LOOP.period, rel=1e-4)
    assert np.std(period) / unit == pytest.approx(math.sqrt(3), rel=0.02)
    assert np.std(window) / unit == pytest.approx(math.sqrt(7), rel=0.02)


def test_folded_white_density_keeps_its_power():
    frequency = np.logspace(5, 8.5, 701)
    density = np.full_like(frequency, 100e-9)
    grid, power = folded_power(frequency, density, 4e6)
    assert np.trapezoid(power, grid) == pytest.approx(100e-9**2 * (100e6 - 200e3), rel=0.01)
    noise = crossing_noise(1 << 17, 1e-3, 4e6, np.random.default_rng(2), frequency, density)
    assert np.std(noise) == pytest.approx(1e-3, rel=0.02)
    assert abs(np.corrcoef(noise[:-1], noise[1:])[0, 1]) < 0.02


def test_slow_noise_is_correlated_from_crossing_to_crossing():
    frequency = np.logspace(5, 8.5, 701)
    density = 100e-9 / np.sqrt(1 + (frequency / 300e3) ** 2)
    noise = crossing_noise(1 << 16, 1e-3, 4e6, np.random.default_rng(3), frequency, density)
    assert np.corrcoef(noise[:-1], noise[1:])[0, 1] > 0.2


def test_ring_level_follows_phase_and_duty():
    ring = Ring(period=10e-9, duty=0.3)
    times = np.array([0.0, 2.5e-9, 3.5e-9, 10.1e-9, 13e-9])
    assert list(ring.level(times)) == [1, 1, 0, 1, 0]
    assert list(ring.level(times, start=0.8)) == [0, 1, 1, 0, 1]


def test_tone_integral():
    tone = Tone(amplitude=0.02, frequency=2e6, phase=0.3)
    time = np.linspace(0, 3e-6, 300001)
    numeric = np.concatenate(([0.0], np.cumsum((tone(time[1:]) + tone(time[:-1])) / 2 * np.diff(time))))
    assert tone.integral(time) == pytest.approx(numeric, abs=1e-13)


def test_bias_follows_duty_once_jitter_exceeds_a_fast_period():
    ring = Ring(period=9e-9, duty=0.55)
    sigma = 3 * ring.period * LOOP.slope / math.sqrt(2)
    bits = raw_bits(100000, LOOP, ring, sigma, np.random.default_rng(7))
    assert np.mean(bits) - 0.5 == pytest.approx(0.05, abs=0.006)


def test_bad_inputs_fail():
    with pytest.raises(ModelError):
        Loop(threshold=-0.05, delay=5e-9, slope=0.4e6)
    with pytest.raises(ModelError):
        Ring(period=9e-9, duty=1.2)
    frequency = np.logspace(6, 8.5, 11)
    with pytest.raises(ModelError):
        folded_power(frequency, np.ones_like(frequency), 4e6)
    with pytest.raises(ModelError):
        folded_power(frequency[::-1], np.ones_like(frequency), 4e6, band=(2e6, 100e6))
    with pytest.raises(ModelError):
        crossing_times(np.array([0.2, -0.2, 0.0]), LOOP)
