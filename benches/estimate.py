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


def trim_search(period_of, reference_period, target_count):
    """Binary search of the trim code, most significant bit first, as the calibration logic does.

    The logic keeps a bit while its count of a two-period window, in reference cycles, is
    target_count or more. A window of 2T/reference_period cycles reads as the integer below or
    above it, depending on the reference clock's phase at the window's first edge. The search keeps
    a bit wherever a count of target_count can occur, more than target_count - 1 cycles, so it ends
    at the highest code that the logic can reach, where the period and the jitter are shortest.
    """
    if not reference_period > 0 or not target_count > 0:
        raise MeasureError("trim search needs a positive reference period and target count")
    code, tried = 0, {}
    for bit in reversed(range(CODE_BITS)):
        trial = code | (1 << bit)
        tried[trial] = period_of(trial)
        if not math.isfinite(tried[trial]) or tried[trial] <= 0:
            raise MeasureError(f"no period at code {trial}")
        if window_cycles(tried[trial], reference_period) > target_count - 1:
            code = trial
    return code, tried


def window_cycles(period, reference_period):
    """Reference cycles in a two-period window of the slow clock."""
    return 2 * period / reference_period


def jitter_estimate(sigma_v, slope):
    """Period jitter of the slow clock from the noise at the comparator and the ramp's slope."""
    if not sigma_v > 0 or not slope > 0:
        raise MeasureError("jitter estimate needs a positive noise and slope")
    return math.sqrt(2) * sigma_v / slope


def count_noise_cycles(jitter, reference_period):
    """Count noise of a two-period window in reference cycles.

    The triangle turns where the comparator trips, so each crossing's noise also sets the next ramp,
    and a window carries sqrt(7) times the period jitter.
    """
    if not jitter >= 0 or not reference_period > 0:
        raise MeasureError("count noise needs a jitter and a positive reference period")
    return math.sqrt(7) * jitter / reference_period


def relative_distance_pct(value, reference):
    """Distance of value from reference in percent of reference."""
    if not math.isfinite(value) or not reference > 0:
        raise MeasureError("relative distance needs a finite value and a positive reference")
    return 100 * abs(value - reference) / reference


def period_modulation(edges, frequency):
    """Mean period and amplitude of the period's modulation by a tone of the given frequency.

    Each period is fitted as mean + a cos + b sin of the tone's phase at its middle, and the amplitude
    is the peak deviation sqrt(a^2 + b^2). The tone's phase must step round a whole cycle over the
    periods, which keeps the three terms apart. A drift term was left out, because over a single
    cycle it takes up part of the tone and doubles the scatter of the amplitude.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 6:
        raise MeasureError("period modulation needs at least five periods")
    if not np.all(np.isfinite(edges)) or not np.all(np.diff(edges) > 0):
        raise MeasureError("edge times are not finite and increasing")
    if not frequency > 0:
        raise MeasureError("tone frequency must be positive")
    periods = np.diff(edges)
    middles = 0.5 * (edges[:-1] + edges[1:])
    mean_period = float(np.mean(periods))
    turns = frequency * mean_period
    slip = abs(turns - round(turns))
    if slip > 0.25:
        raise MeasureError(f"the tone's phase steps {slip:.2f} of a cycle a period, too far from a harmonic of the slow clock")
    if periods.size * slip < 0.95:
        raise MeasureError(f"the tone's phase turns {periods.size * slip:.2f} cycles over the periods, not a whole one")
    phase = 2 * math.pi * frequency * middles
    basis = np.column_stack([np.ones_like(periods), np.cos(phase), np.sin(phase)])
    (mean, cosine, sine), *_ = np.linalg.lstsq(basis, periods, rcond=None)
    return float(mean), float(math.hypot(cosine, sine))
