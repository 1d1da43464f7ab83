"""Jitter estimate: trim search on the noiseless slow loop, slope at the crossing, noise at sp - sn, ring period."""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from decks import ROOT, code_params, deck, ngspice  # noqa: E402
from estimate import jitter_estimate, mean_ramp_slope, noise_rms, trim_search  # noqa: E402
from waves import MeasureError, figure, read_table  # noqa: E402

TARGET = 500e-9
BAND = (200e3, 100e6)
SETTLE = 0.3e-6


def ramp_levels(sdiff):
    """Levels a fifth of the swing inside the triangle's peaks."""
    low, high = float(np.min(sdiff)), float(np.max(sdiff))
    if not high > low:
        raise MeasureError("the slow loop does not oscillate")
    swing = high - low
    return low + 0.2 * swing, high - 0.2 * swing, swing


def run_loop(folder, code):
    extra = [code_params(code), f".param stop_time={SETTLE + 3.7e-6:.3e}"]
    values = ngspice(deck(ROOT / "benches" / "jitter_loop.sp", folder, f"loop{code}.sp", extra), folder)
    if "period_ns" not in values:
        raise MeasureError(f"no slow period at code {code}")
    table = read_table(Path(folder) / "loop.dat", ["time", "sdiff"])
    return values["period_ns"] * 1e-9, table


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        tables, periods = {}, {}

        def period_of(code):
            periods[code], tables[code] = run_loop(folder, code)
            return periods[code]

        code, tried = trim_search(period_of, TARGET)
        period = periods[code] if code in periods else period_of(code)
        table = tables[code]
        steady = table["time"] > SETTLE + period
        low, high, swing = ramp_levels(table["sdiff"][steady])
        slope = mean_ramp_slope(table["time"][steady], table["sdiff"][steady], low, high)

        ngspice(deck(ROOT / "benches" / "whole_noise.sp", folder, "noise.sp", [code_params(code)]), folder)
        spectrum = read_table(folder / "noise.dat", ["frequency", "onoise_spectrum"])
        sigma_v = noise_rms(spectrum["frequency"], spectrum["onoise_spectrum"], *BAND)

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
        print("trim search: " + ", ".join(f"code {trial} {value * 1e9:.1f} ns" for trial, value in tried.items()))
    except (MeasureError, KeyError) as error:
        print(f"jitter: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
