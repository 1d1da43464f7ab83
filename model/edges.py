"""Slow-clock edges by Gaussian jitter accumulation, and the raw bits that they latch."""

import math
from dataclasses import dataclass

import numpy as np
from scipy import fft

TONE_AMPLITUDE = 0.02
TONE_FREQUENCY = 1.99e6
BAND = (200e3, 100e6)


class ModelError(Exception):
    pass


@dataclass
class Tone:
    amplitude: float = TONE_AMPLITUDE
    frequency: float = TONE_FREQUENCY
    phase: float = 0.0

    def __call__(self, time):
        return self.amplitude * np.sin(2 * math.pi * self.frequency * time + self.phase)

    def integral(self, time):
        omega = 2 * math.pi * self.frequency
        return self.amplitude * (math.cos(self.phase) - np.cos(omega * time + self.phase)) / omega


SILENT = Tone(amplitude=0.0)


@dataclass
class Loop:
    """The relaxation loop at sp - sn, with the supply sensitivity of each parameter (per volt)."""

    threshold: float
    delay: float
    slope: float
    threshold_per_volt: float = 0.0
    offset_per_volt: float = 0.0
    slope_per_volt: float = 0.0
    amplifier_per_volt: float = 0.0

    def __post_init__(self):
        if not (self.threshold > 0 and self.slope > 0 and self.delay >= 0):
            raise ModelError("the loop needs a positive threshold and slope and a delay of zero or more")

    @property
    def period(self):
        return 4 * self.threshold / self.slope + 4 * self.delay

    def with_slope(self, slope):
        return Loop(self.threshold, self.delay, slope, self.threshold_per_volt, self.offset_per_volt,
                    self.slope_per_volt, self.amplifier_per_volt)


@dataclass
class Ring:
    period: float
    duty: float
    frequency_per_volt: float = 0.0

    def __post_init__(self):
        if not (self.period > 0 and 0 < self.duty < 1):
            raise ModelError("the ring needs a positive period and a duty between 0 and 1")

    def phase(self, time, tone=SILENT, start=0.0):
        """Ring phase in cycles, the integral of its supply-modulated frequency."""
        frequency = 1 / self.period
        return start + frequency * time + frequency * self.frequency_per_volt * tone.integral(time)

    def level(self, time, tone=SILENT, start=0.0):
        return (np.mod(self.phase(time, tone, start), 1.0) < self.duty).astype(np.uint8)


def folded_power(frequency, density, rate, band=BAND, points=4096):
    """One-sided power density (V^2/Hz) of the noise sampled at rate, on a grid from 0 to rate/2.

    The density is the .noise output in V/sqrt(Hz), kept inside band and folded about every
    multiple of rate/2 onto the first Nyquist zone.
    """
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if frequency.size < 2 or frequency.shape != power.shape or not np.all(np.diff(frequency) > 0):
        raise ModelError("the noise spectrum is empty, ragged or not increasing")
    if band[0] < frequency[0] or band[1] > frequency[-1]:
        raise ModelError("the noise band lies outside the spectrum")
    grid = np.linspace(0.0, rate / 2, points)
    folded = np.zeros_like(grid)
    for zone in range(int(math.ceil(band[1] / rate)) + 1):
        for alias in (zone * rate + grid, (zone + 1) * rate - grid):
            inside = (alias >= band[0]) & (alias <= band[1])
            folded[inside] += np.interp(alias[inside], frequency, power)
    return grid, folded


def crossing_noise(count, sigma, rate, rng, frequency=None, density=None, resets=None):
    """Noise at sp - sn at count threshold crossings spaced 1/rate apart, with the given rms.

    White noise is shaped in the frequency domain by the folded spectrum when one is given, and
    left white otherwise. With resets, each row is an independent sequence.
    """
    rows = () if resets is None else (resets,)
    if frequency is None:
        return sigma * rng.standard_normal(rows + (count,))
    length = 1 << int(math.ceil(math.log2(max(count, 2))))
    white = rng.standard_normal(rows + (length,))
    bins = fft.rfftfreq(length, 1 / rate)
    grid, folded = folded_power(frequency, density, rate)
    gain = np.sqrt(np.interp(bins, grid, folded))
    weight = np.full(bins.size, 2.0)
    weight[0] = 1.0
    if length % 2 == 0:
        weight[-1] = 1.0
    gain /= math.sqrt(np.sum(weight * gain**2) / length)
    shaped = fft.irfft(fft.rfft(white, axis=-1) * gain, n=length, axis=-1)
    return sigma * shaped[..., :count]


def crossing_levels(sign, noise, tone_at_crossing, loop, noisy=True):
    """Ramp value at sp - sn where the comparator trips, for each crossing of the given sign."""
    threshold = loop.threshold + loop.threshold_per_volt * tone_at_crossing
    offset = loop.offset_per_volt * tone_at_crossing
    disturbance = noise + loop.amplifier_per_volt * tone_at_crossing if noisy else 0.0
    return sign * threshold + offset - disturbance


def crossing_times(noise, loop, tone=SILENT, start=0.0, passes=2):
    """Threshold crossings of a free-running loop. Crossing 0 is a top trip (sign +1).

    The ramp runs on for the delay after each trip and then turns, so a half period is
    2 t_d + s_k (r_k - r_(k+1)) / S. The supply tone is read at each crossing's time, found
    again on each pass.
    """
    count = len(noise)
    sign = np.where(np.arange(count) % 2 == 0, 1.0, -1.0)
    times = start + np.arange(count) * loop.period / 2
    for _ in range(passes):
        supply = tone(times)
        levels = crossing_levels(sign, noise, supply, loop)
        slope = loop.slope * (1 + loop.slope_per_volt * supply[:-1])
        half = 2 * loop.delay + sign[:-1] * (levels[:-1] - levels[1:]) / slope
        if np.any(half <= 0):
            raise ModelError("a half period came out negative; the noise exceeds the hysteresis")
        times = start + np.concatenate(([0.0], np.cumsum(half)))
    return times, sign


def rising_edges(noise, loop, tone=SILENT, start=0.0):
    """Rising slow edges, one delay after each bottom trip (slow falls on a top trip)."""
    times, sign = crossing_times(noise, loop, tone, start)
    return times[sign < 0] + loop.delay


def raw_bits(count, loop, ring, sigma, rng, tone=SILENT, frequency=None, density=None):
    """count raw bits, the ring's level at each rising slow edge."""
    noise = crossing_noise(2 * count + 2, sigma, 2 / loop.period, rng, frequency, density)
    edges = rising_edges(noise, loop, tone)[:count]
    return ring.level(edges, tone, start=rng.uniform())
