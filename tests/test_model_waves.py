import os
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
from model_waves import (comparator_delay, held_state, initial_solution, mean_magnitude,  # noqa: E402
                         period_and_duty, ramp_slopes, release_change, slow_edges, window_mean)
from waves import MeasureError  # noqa: E402

CASES = Path(__file__).parent / "cases"
VDD = 1.8


def triangle(time, rise, fall, peak, start_up=True):
    """A triangle between -peak and peak with the given rising and falling slopes, and its edges."""
    up_time, down_time = 2 * peak / rise, 2 * peak / fall
    phase = np.mod(time, up_time + down_time)
    if not start_up:
        phase = np.mod(time + up_time, up_time + down_time)
    value = np.where(phase < up_time, -peak + rise * phase, peak - fall * (phase - up_time))
    slow = np.where(phase < up_time, VDD, 0.0)
    return value, slow


@pytest.mark.parametrize("start_up", [True, False])
def test_ramp_slopes_and_their_mean(start_up):
    time = np.arange(0, 3e-6, 0.5e-9)
    sdiff, slow = triangle(time, 0.5e6, 0.7e6, 0.06, start_up)
    rising, falling = slow_edges(time, slow, VDD / 2, 0.0)
    edges = np.sort(np.concatenate((rising, falling)))
    slopes = ramp_slopes(time, sdiff, edges, edges[0], time[-1])
    assert set(np.round(slopes * 1e-6, 6)) == {0.5, -0.7}
    assert mean_magnitude(slopes) == pytest.approx(0.6e6, rel=1e-6)


def test_one_way_ramps_fail():
    with pytest.raises(MeasureError):
        mean_magnitude(np.array([0.5e6, 0.6e6]))
    with pytest.raises(MeasureError):
        ramp_slopes(np.linspace(0, 1e-6, 101), np.zeros(101), np.array([0.5e-6]), 0.0, 1e-6)


def comparator_waves(delay, swapped=False):
    time = np.arange(0, 2e-6, 0.1e-9)
    ramp, _ = triangle(time, 0.6e6, 0.6e6, 0.1)
    up, down = 0.07, -0.08
    state, slow = VDD, np.empty_like(time)
    trips = []
    for index, value in enumerate(ramp):
        if state > 0 and value >= up or state == 0 and value <= down:
            trips.append((time[index] + delay, 0.0 if state > 0 else VDD))
            state = 0.0 if state > 0 else VDD
    level = VDD
    for index, moment in enumerate(time):
        for trip_time, new in trips:
            if moment >= trip_time:
                level = new
        slow[index] = level
    if swapped:
        slow = VDD - slow
    return time, ramp, slow, up, down


def test_comparator_delay_known_answer():
    time, ramp, slow, up, down = comparator_waves(6e-9)
    assert comparator_delay(time, ramp, slow, VDD / 2, up, down) == pytest.approx(6e-9, abs=0.2e-9)


def test_comparator_delay_with_swapped_output_is_wrong():
    time, ramp, slow, up, down = comparator_waves(6e-9, swapped=True)
    try:
        delay = comparator_delay(time, ramp, slow, VDD / 2, up, down)
    except MeasureError:
        return
    assert delay != pytest.approx(6e-9, abs=1e-9)


def test_period_and_duty():
    time = np.arange(0, 1e-6, 0.01e-9)
    fast = np.where(np.mod(time, 9.3e-9) < 0.47 * 9.3e-9, VDD, 0.0)
    period, duty = period_and_duty(time, fast, VDD / 2, 0.1e-6, 0.9e-6)
    assert period == pytest.approx(9.3e-9, rel=1e-4)
    assert duty == pytest.approx(0.47, abs=2e-3)
    with pytest.raises(MeasureError):
        period_and_duty(time, fast, VDD / 2, 0.1e-6, 0.11e-6)


def test_initial_solution_and_held_state():
    values = initial_solution((CASES / "initial_solution.log").read_text())
    assert values == {"vdd": 1.8, "ibias": 0.933536, "xtriangle.tp": 0.902113, "slow": 0.0097387}
    assert held_state(values, {"vdd"}) == [".ic v(ibias)=0.933536", ".ic v(xtriangle.tp)=0.902113", ".ic v(slow)=0.0097387"]


def test_garbled_or_missing_solution_fails():
    with pytest.raises(MeasureError):
        initial_solution("no table here")
    text = (CASES / "initial_solution.log").read_text().replace("0.933536", "0.93x")
    with pytest.raises(MeasureError):
        initial_solution(text)


@pytest.mark.parametrize("step, final", [(0.12, 0.02), (-0.05, 0.01)])
def test_release_change_known_answer(step, final):
    # ap - an rests at 3 mV, jumps by step at 2 us and settles to final above its old level with 0.8 us
    time = np.arange(0, 6e-6, 5e-9)
    after = time > 2e-6
    value = np.full_like(time, 3e-3)
    value[after] += final + (step - final) * np.exp(-(time[after] - 2e-6) / 0.8e-6)
    elapsed, change = release_change(time, value, 2e-6)
    assert elapsed[0] == 0.0 and np.all(np.diff(elapsed) > 0)
    assert change[0] == pytest.approx(0.0, abs=1e-9)
    assert window_mean(elapsed, change, 50e-9, 150e-9) == pytest.approx(final + (step - final) * 0.88307, rel=1e-3)
    assert change[np.searchsorted(elapsed, 0.8e-6)] == pytest.approx(final + (step - final) / np.e, rel=1e-3)
    assert window_mean(elapsed, change, 3.9e-6, elapsed[-1]) == pytest.approx(final, abs=2e-3)


def test_release_record_too_short_fails():
    time = np.arange(0, 3e-6, 5e-9)
    with pytest.raises(MeasureError):
        release_change(time, np.zeros_like(time), 2.99e-6)
    with pytest.raises(MeasureError):
        release_change(time, np.zeros_like(time), 0.01e-6)
    with pytest.raises(MeasureError):
        window_mean(time, np.zeros_like(time), 2e-6, 3.1e-6)
