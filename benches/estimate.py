"""Noise integration, ramp slope and trim search behind the jitter estimate."""

import math

import numpy as np

from waves import MeasureError

CODE_BITS = 5
CODE_START = 1 << (CODE_BITS - 1)


def noise_rms(freq, density, f_low, f_high):
    """Rms of a noise density (unit per root hertz) between f_low and f_high."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.shape != density.shape or freq.size < 2:
        raise MeasureError("noise spectrum is empty or ragged")
    if not np.all(np.diff(freq) > 0):
        raise MeasureError("noise frequencies are not increasing")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise MeasureError("noise density is not a finite positive number")
    if f_low < freq[0] or f_high > freq[-1] or not f_low < f_high:
        raise MeasureError(f"band {f_low:g} to {f_high:g} Hz lies outside the sweep")
    inside = (freq > f_low) & (freq < f_high)
    grid = np.concatenate(([f_low], freq[inside], [f_high]))
    power = np.interp(grid, freq, density**2)
    return math.sqrt(np.trapezoid(power, grid))


def ramp_slope(time, value, low, high, direction=None):
    """Mean slope of the first ramp that passes from low to high, or from high to low.

    direction "rising" or "falling" takes the first ramp of that sense only.
    """
    if not low < high:
        raise MeasureError("slope levels out of order")
    if direction not in (None, "rising", "falling"):
        raise MeasureError(f"unknown ramp direction {direction!r}")
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    for start in range(len(value) - 1):
        up = value[start] <= low < value[start + 1]
        down = value[start] >= high > value[start + 1]
        if direction == "rising" and up or direction == "falling" and down or direction is None and (up or down):
            rising = value[start + 1] > value[start]
            target = high if rising else low
            begin = low if rising else high
            t_begin = _cross(time, value, start, begin)
            for stop in range(start, len(value) - 1):
                if (value[stop] - target) * (value[stop + 1] - target) <= 0 and value[stop + 1] != value[stop]:
                    t_end = _cross(time, value, stop, target)
                    if t_end <= t_begin:
                        break
                    return (high - low) / (t_end - t_begin)
                if rising and value[stop + 1] < low or not rising and value[stop + 1] > high:
                    break
    raise MeasureError("no full ramp between the slope levels")


def mean_ramp_slope(time, value, low, high):
    """Mean of the first rising and the first falling ramp's slopes, since the pump's source and sink differ."""
    return 0.5 * (ramp_slope(time, value, low, high, "rising") + ramp_slope(time, value, low, high, "falling"))


def _cross(time, value, index, level):
    v0, v1 = value[index], value[index + 1]
    return time[index] + (level - v0) * (time[index + 1] - time[index]) / (v1 - v0)


def trim_search(period_of, target):
    """Binary search of the trim code, most significant bit first, as the calibration logic does.

    A bit is kept while the period at the trial code is still the target or longer.
    """
    code, tried = 0, {}
    for bit in reversed(range(CODE_BITS)):
        trial = code | (1 << bit)
        tried[trial] = period_of(trial)
        if not math.isfinite(tried[trial]) or tried[trial] <= 0:
            raise MeasureError(f"no period at code {trial}")
        if tried[trial] >= target:
            code = trial
    return code, tried


def jitter_estimate(sigma_v, slope):
    """Period jitter of the slow clock from the noise at the comparator and the ramp's slope."""
    if not sigma_v > 0 or not slope > 0:
        raise MeasureError("jitter estimate needs a positive noise and slope")
    return math.sqrt(2) * sigma_v / slope
