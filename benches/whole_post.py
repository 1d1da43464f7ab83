"""Figures of the whole-circuit bench from the table that its deck writes."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waves import MeasureError, average, digital_edges, figure, read_table, sample  # noqa: E402

BIT_PERIODS = 16


def whole_figures(table, vdd):
    time = table["time"]
    low, high = 0.3 * vdd, 0.7 * vdd

    releases = digital_edges(time, table["rst"], low, high, rising=False)
    if len(releases) == 0:
        raise MeasureError("reset is never released")
    release = releases[0]

    slow_edges = digital_edges(time, table["slow"], low, high, rising=True)
    slow_edges = slow_edges[slow_edges > release]
    ready_rises = digital_edges(time, table["ready"], low, high, rising=True)
    ready_rises = ready_rises[ready_rises > release]
    if len(ready_rises) == 0:
        raise MeasureError(f"ready never rises; {len(slow_edges)} slow edges after release")
    ready = ready_rises[0]
    settle = int(np.count_nonzero(slow_edges <= ready))

    after = slow_edges[slow_edges > ready]
    if len(after) < BIT_PERIODS + 1:
        raise MeasureError(f"only {len(after)} slow edges after ready, {BIT_PERIODS + 1} needed")
    window = after[: BIT_PERIODS + 1]
    periods = np.diff(window)
    fslow = BIT_PERIODS / (window[-1] - window[0])

    middles = window[:-1] + periods / 2
    bits = sample(time, table["bit"], middles) > vdd / 2
    bit_edges = int(np.count_nonzero(bits[1:] != bits[:-1]))

    # windows after ready close on every second edge from the one that ready rose on. ready half a
    # period after each close tells whether that window's count stayed within 30 to 35
    closed = middles[1::2]
    drops = int(np.count_nonzero(sample(time, table["ready"], closed) < vdd / 2))

    power = average(time, table["vdd"] * table["isup"], window[0], window[-1])
    result = {
        "settle_periods": settle,
        "fslow_mhz": fslow / 1e6,
        "bit_edges": bit_edges,
        "power_mw": power * 1e3,
        "ready_us": ready * 1e6,
        "ones": int(np.count_nonzero(bits)),
        "ready_drops": drops,
        "windows_after_ready": len(closed),
    }
    if "t0" in table:
        levels = [sample(time, table[f"t{bit}"], [window[-1]])[0] > vdd / 2 for bit in range(5)]
        result["trim_code"] = sum(int(level) << bit for bit, level in enumerate(levels))
    if "mute" in table:
        mute_falls = digital_edges(time, table["mute"], low, high, rising=False)
        mute_falls = mute_falls[mute_falls > release]
        if len(mute_falls) == 0:
            raise MeasureError("mute never falls after reset release")
        result["mute_periods"] = int(np.count_nonzero(slow_edges <= mute_falls[0]))
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    names = ["time", "slow", "bit", "ready", "rst", "vdd", "isup", "mute", "t4", "t3", "t2", "t1", "t0"]
    try:
        table = read_table(os.path.join(folder, "whole.dat"), names)
        result = whole_figures(table, vdd)
        for name, value in result.items():
            print(figure(name, value))
    except MeasureError as error:
        print(f"whole_post: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
