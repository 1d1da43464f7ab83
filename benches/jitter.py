"""Jitter estimate: trim search on the muted, noiseless slow loop, slope at the crossing, noise at sp - sn, ring period."""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from decks import ROOT, code_params, deck, ngspice  # noqa: E402
from estimate import (  # noqa: E402
    count_noise_cycles,
    jitter_estimate,
    mean_ramp_slope,
    noise_rms,
    period_modulation,
    relative_distance_pct,
    trim_search,
    window_cycles,
)
from waves import MeasureError, crossings, figure, read_table  # noqa: E402

TARGET_COUNT = 32
BAND = (200e3, 100e6)
SETTLE = 0.3e-6
REFERENCE = 31.25e-9
TONE = 20e-3
TONE_PERIODS = 8


def ramp_levels(sdiff):
    """Levels a fifth of the swing inside the triangle's peaks."""
    low, high = float(np.min(sdiff)), float(np.max(sdiff))
    if not high > low:
        raise MeasureError("the slow loop does not oscillate")
    swing = high - low
    return low + 0.2 * swing, high - 0.2 * swing, swing


def rewrite(path, changes):
    """Edit a written deck, each change matching exactly once."""
    text = path.read_text()
    for old, new in changes:
        if text.count(old) != 1:
            raise MeasureError(f"{path.name}: expected one '{old.strip()}'")
        text = text.replace(old, new)
    path.write_text(text)
    return path


def muted(path, outputs):
    """The same deck with the mute high, writing its tables under other names."""
    changes = [("\n.param mute=0\n", "\n.param mute=1\n")]
    changes += [(f"wrdata {name}.dat", f"wrdata {name}_mute.dat") for name in outputs]
    return rewrite(path, changes)


def run_loop(folder, code, mute=False):
    extra = [code_params(code), f".param stop_time={SETTLE + 3.7e-6:.3e}"]
    name = f"loop{code}_mute.sp" if mute else f"loop{code}.sp"
    path = deck(ROOT / "benches" / "jitter_loop.sp", folder, name, extra)
    if mute:
        muted(path, ["loop"])
    values = ngspice(path, folder)
    if "period_ns" not in values:
        raise MeasureError(f"no slow period at code {code}")
    table = read_table(Path(folder) / ("loop_mute.dat" if mute else "loop.dat"), ["time", "sdiff"])
    return values["period_ns"] * 1e-9, table


def run_noise(folder, code, mute=False):
    path = deck(ROOT / "benches" / "whole_noise.sp", folder, "noise_mute.sp" if mute else "noise.sp", [code_params(code)])
    if mute:
        muted(path, ["noise", "np_noise"])
    ngspice(path, folder)
    spectrum = read_table(folder / ("noise_mute.dat" if mute else "noise.dat"), ["frequency", "onoise_spectrum"])
    return noise_rms(spectrum["frequency"], spectrum["onoise_spectrum"], *BAND)


def run_pushing(folder, code, period):
    """Peak period deviation per mV of a supply tone near the slow clock, in percent.

    The tone sits at (1 + 1/n)/T, so it slips one cycle against the slow clock every n periods and
    its phase steps by 1/n of a cycle from one period to the next. The n periods read, after two
    periods of settling from reset release, then see the tone at n evenly spaced phases.
    """
    frequency = (1 + 1 / TONE_PERIODS) / period
    stop = SETTLE + (TONE_PERIODS + 5) * period
    extra = [code_params(code), f".param tone={TONE:.4g} ftone={frequency:.6e} stop_time={stop:.4e}"]
    ngspice(deck(ROOT / "benches" / "pushing.sp", folder, "pushing.sp", extra), folder)
    table = read_table(folder / "pushing.dat", ["time", "v(slow)"])
    time, slow = table["time"], table["v(slow)"]
    level = 0.5 * (float(np.min(slow)) + float(np.max(slow)))
    edges = crossings(time, slow, level)
    edges = edges[edges > SETTLE][2 : TONE_PERIODS + 3]
    if edges.size != TONE_PERIODS + 1:
        raise MeasureError(f"{edges.size} slow edges with the tone, {TONE_PERIODS + 1} needed")
    mean, amplitude = period_modulation(edges, frequency)
    return frequency, 100 * amplitude / mean / (TONE * 1e3)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        # the calibration searches with the noise muted, counting reference cycles as trng_cal does
        muted_periods = {}

        def muted_period_of(code):
            muted_periods[code], _ = run_loop(folder, code, mute=True)
            return muted_periods[code]

        code, tried = trim_search(muted_period_of, REFERENCE, TARGET_COUNT)
        mute_period = muted_periods[code] if code in muted_periods else muted_period_of(code)

        period, table = run_loop(folder, code)
        steady = table["time"] > SETTLE + period
        low, high, swing = ramp_levels(table["sdiff"][steady])
        slope = mean_ramp_slope(table["time"][steady], table["sdiff"][steady], low, high)

        sigma_v = run_noise(folder, code)

        # mute as during calibration, at the final code and with the same slope
        sigma_mute = run_noise(folder, code, mute=True)
        jitter_mute = jitter_estimate(sigma_mute, slope)

        tone_frequency, pushing = run_pushing(folder, code, period)

        ring = ngspice(deck(ROOT / "benches" / "jitter_ring.sp", folder, "ring.sp"), folder)
        if "fast_period_ns" not in ring:
            raise MeasureError("no ring period")
        fast_period = ring["fast_period_ns"] * 1e-9

        jitter = jitter_estimate(sigma_v, slope)
        print(figure("trim_code", code))
        print(figure("slow_period_ns", period * 1e9))
        print(figure("swing_mv", swing * 1e3))
        print(figure("slope_mv_per_ns", slope * 1e-6))
        print(figure("sigma_sp_mv", sigma_v * 1e3))
        print(figure("fast_period_ns", fast_period * 1e9))
        print(figure("jitter_ns", jitter * 1e9))
        print(figure("jitter_fast_periods", jitter / fast_period))
        print(figure("mute_period_ns", mute_period * 1e9))
        print(figure("mute_period_pct", relative_distance_pct(mute_period, period)))
        print(figure("sigma_sp_mute_mv", sigma_mute * 1e3))
        print(figure("jitter_mute_ns", jitter_mute * 1e9))
        print(figure("count_noise_mute_cycles", count_noise_cycles(jitter_mute, REFERENCE)))
        print(figure("tone_mhz", tone_frequency * 1e-6))
        print(figure("pushing_pct_per_mv", pushing))
        print(
            "trim search, muted: "
            + ", ".join(f"code {trial} {value * 1e9:.1f} ns {window_cycles(value, REFERENCE):.2f} cycles" for trial, value in tried.items())
        )
    except (MeasureError, KeyError) as error:
        print(f"jitter: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
