import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
from waves import MeasureError  # noqa: E402
from whole import injection_gain  # noqa: E402


def test_flat_spectrum_known_answer():
    freq = np.logspace(5, 8.5, 141)
    referred = np.full_like(freq, 1e-12)
    output = np.full_like(freq, 3e-6)
    sigma_v, gain = injection_gain(freq, output, referred, step=2e-9)
    assert sigma_v == pytest.approx(3e-6 * math.sqrt(99.8e6), rel=1e-6)
    assert gain == pytest.approx(1e-12 / (2 * math.sqrt(2e-9)), rel=1e-6)


def test_gain_follows_referred_noise_not_output():
    freq = np.logspace(5, 8.5, 141)
    referred = np.full_like(freq, 2e-12)
    shaped = 3e-6 / np.sqrt(1 + (freq / 8e6) ** 2)
    _, gain = injection_gain(freq, shaped, referred, step=2e-9)
    assert gain == pytest.approx(2e-12 / (2 * math.sqrt(2e-9)), rel=1e-6)


def test_shorter_step_needs_larger_values():
    freq = np.logspace(5, 8.5, 141)
    _, slow = injection_gain(freq, np.full_like(freq, 1e-6), np.full_like(freq, 1e-12), step=4e-9)
    _, fast = injection_gain(freq, np.full_like(freq, 1e-6), np.full_like(freq, 1e-12), step=1e-9)
    assert fast == pytest.approx(2 * slow, rel=1e-9)


def test_bad_referred_noise_fails():
    freq = np.logspace(5, 8.5, 141)
    with pytest.raises(MeasureError):
        injection_gain(freq, np.ones_like(freq), np.zeros_like(freq))
