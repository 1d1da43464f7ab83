"""Measurements of the model bench's transients: loop ramps and period, comparator delay, ring period and duty."""

import numpy as np

from waves import MeasureError, average, crossings


def slow_edges(time, slow, level, after):
    """Rising and falling edges of slow after the given time."""
    rising = crossings(time, slow, level, rising=True)
    falling = crossings(time, slow, level, rising=False)
    return rising[rising > after], falling[falling > after]


def ramp_slopes(time, sdiff, edges, start, stop, margin=0.2):
    """Slopes of the full ramps between consecutive edges inside start to stop.

    Each slope is a straight-line fit over the middle of its ramp, leaving out a share margin at
    both ends, where the triangle turns.
    """
    edges = np.sort(edges[(edges >= start) & (edges <= stop)])
    slopes = []
    for begin, end in zip(edges[:-1], edges[1:]):
        length = end - begin
        inside = (time > begin + margin * length) & (time < end - margin * length)
        if np.count_nonzero(inside) < 5:
            raise MeasureError("a ramp holds too few samples for its slope")
        slopes.append(np.polyfit(time[inside], sdiff[inside], 1)[0])
    if not slopes:
        raise MeasureError("no full ramp between two slow edges")
    return np.array(slopes)


def mean_magnitude(slopes):
    """Mean of the rising and the falling ramps' magnitudes, so that a pump mismatch counts once each way."""
    rising = slopes[slopes > 0]
    falling = -slopes[slopes < 0]
    if rising.size == 0 or falling.size == 0:
        raise MeasureError("the slope needs a rising and a falling ramp")
    return (np.mean(rising) + np.mean(falling)) / 2


def comparator_delay(time, ramp, slow, level, up_threshold, down_threshold):
    """Delay from the input ramp crossing each static threshold to slow crossing level, mean of both ways.

    slow falls when the ramp rises through the upper threshold and rises when it falls through the
    lower one. The last crossing of each kind is used, so that the comparator has seen a full cycle.
    """
    up_in = crossings(time, ramp, up_threshold, rising=True)
    down_in = crossings(time, ramp, down_threshold, rising=False)
    falling = crossings(time, slow, level, rising=False)
    rising = crossings(time, slow, level, rising=True)
    delays = []
    for inputs, outputs in ((up_in, falling), (down_in, rising)):
        if inputs.size == 0:
            raise MeasureError("the ramp never crosses a threshold")
        later = outputs[outputs > inputs[-1]]
        if later.size == 0:
            raise MeasureError("the comparator did not switch after a threshold crossing")
        delays.append(later[0] - inputs[-1])
    return float(np.mean(delays))


def period_and_duty(time, fast, level, start, stop):
    """Mean period and high share of a clock over the whole periods inside start to stop."""
    rising = crossings(time, fast, level, rising=True)
    falling = crossings(time, fast, level, rising=False)
    rising = rising[(rising >= start) & (rising <= stop)]
    if rising.size < 3:
        raise MeasureError("fewer than two whole periods in the window")
    high = []
    for begin, end in zip(rising[:-1], rising[1:]):
        fall = falling[(falling > begin) & (falling < end)]
        if fall.size != 1:
            raise MeasureError("a period holds no single falling edge")
        high.append(fall[0] - begin)
    span = rising[-1] - rising[0]
    return span / (rising.size - 1), float(np.sum(high) / span)


def release_change(time, value, release, before=0.5e-6):
    """value from release on, less its mean over the given time before release, against the time since release."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if np.count_nonzero((time >= release - before) & (time < release)) < 5:
        raise MeasureError("the record holds too little before the release")
    later = time > release
    if np.count_nonzero(later) < 5:
        raise MeasureError("the record ends at the release")
    base = average(time, value, release - before, release)
    elapsed = np.concatenate(([0.0], time[later] - release))
    change = np.concatenate(([np.interp(release, time, value)], value[later])) - base
    return elapsed, change


def window_mean(time, value, start, stop):
    """Mean of value over start to stop, which the record must cover."""
    if start < time[0] or stop > time[-1]:
        raise MeasureError("the averaging window lies outside the record")
    return average(time, value, start, stop)


def initial_solution(text):
    """Node voltages of the 'Initial Transient Solution' table in an ngspice log."""
    if "Initial Transient Solution" not in text:
        raise MeasureError("the log holds no initial transient solution")
    lines = text[text.index("Initial Transient Solution"):].splitlines()[1:]
    values = {}
    for line in lines:
        fields = line.split()
        if len(fields) != 2 or set(fields[0]) <= set("-") or fields[0] == "Node":
            if values:
                break
            continue
        if "#" in fields[0]:
            continue
        try:
            values[fields[0]] = float(fields[1])
        except ValueError as error:
            raise MeasureError(f"unparsed node voltage: {line.strip()}") from error
    if not values:
        raise MeasureError("the initial transient solution is empty")
    return values


def held_state(values, driven):
    """.ic lines for every node that no source of the deck drives."""
    return [f".ic v({name})={value:.9g}" for name, value in values.items() if name not in driven]
