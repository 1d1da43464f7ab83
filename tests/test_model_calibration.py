import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from model.calibration import Noise, Release, calibrate  # noqa: E402
from model.edges import Loop, ModelError  # noqa: E402

# Reference edges at 10 ns + i * 31.25 ns. With no delay the period is 4 V_H / S, and a new code
# acts on the ramp under way from the clock edge that closes its window, two cycles after the
# first reference edge that sees the slow edge. The counts below were worked out from trng_cal by
# hand:
#   code 16, 470 ns: rising edges 470, 940, 1410 ns on reference edges 15, 30, 45, count 30, code 8
#   code 8, 600 ns from edge 47: edges 1990.98, 2590.98 ns, reference edge 83, count 38, code 12
#   code 12, 520 ns from edge 85: edges 3121.02, 3641.02 ns, reference edge 117, count 34, code 14
#   code 14, 490 ns from edge 119: edges 4136.08, 4626.08 ns, reference edge 148, count 31, code 13
#   code 13, 505 ns from edge 150: edges 5128.89, 5633.89 ns, reference edge 180, count 32, code 13
#   verification: edges 6138.89, 6643.89 ns, reference edge 213, count 33, ready after 13 edges
#   next window: 7653.89 ns, reference edge 245, count 32
PERIODS = {16: 470e-9, 8: 600e-9, 12: 520e-9, 14: 490e-9, 13: 505e-9}
PHASE = 10e-9


def loop_of(code):
    return Loop(threshold=1.0, delay=0.0, slope=4 / PERIODS[code])


def test_hand_worked_search():
    result = calibrate(loop_of, 1, np.random.default_rng(0), windows_after=2, reference_phase=[PHASE],
                       slow_phase=[0.0], record=True)
    assert result.codes[0] == [16, 8, 12, 14, 13]
    assert result.counts[0][:7] == [30, 38, 34, 31, 32, 33, 32]
    assert int(result.final_code[0]) == 13
    assert int(result.settle_edges[0]) == 13
    assert list(result.after_ready[0]) == [32, 32]
    assert result.window_drop_share() == 0.0


def steady(code):
    return Loop(threshold=1.0, delay=0.0, slope=4 / 510e-9)


@pytest.mark.parametrize("first_edge, settle", [(20e-9, 14), (80e-9, 13)])
def test_edge_at_release(first_edge, settle):
    # a rising edge seen on reference edge 1 comes before the detector is armed and is not counted,
    # one seen on reference edge 3 is
    half = 255e-9
    result = calibrate(steady, 1, np.random.default_rng(0), windows_after=1, reference_phase=[PHASE],
                       slow_phase=[1 - first_edge / (2 * half)])
    assert int(result.settle_edges[0]) == settle


def test_drop_share_counts_both_sides():
    result = calibrate(loop_of, 1, np.random.default_rng(0), windows_after=2, reference_phase=[PHASE], slow_phase=[0.0])
    result.after_ready = np.array([[29, 30], [35, 36]])
    assert result.window_drop_share() == pytest.approx(0.5)
    assert result.ready_within(13) == 1.0 and result.ready_within(12) == 0.0


def test_resets_without_windows_fail():
    result = calibrate(loop_of, 1, np.random.default_rng(0), windows_after=1, reference_phase=[PHASE], slow_phase=[0.0])
    result.after_ready = np.zeros((0, 1))
    with pytest.raises(ModelError):
        result.window_drop_share()


def test_noisy_resets_spread_their_counts():
    def loop(code):
        return Loop(threshold=0.05, delay=5e-9, slope=0.4e6 * (14 + code) / 30)

    sigma = 12e-9 * loop(15).slope / math.sqrt(2)
    result = calibrate(loop, 400, np.random.default_rng(3), sigma=sigma)
    assert result.ready_within(14) == 1.0
    spread = np.std(result.after_ready)
    assert 0.6 < spread < 1.6


def released(factor):
    def loop(code):
        return Loop(threshold=1.0, delay=0.0, slope=4 / (PERIODS[code] * factor))
    return loop


@pytest.mark.parametrize("factor, counts", [(1.0, {32, 33}), (1.16, {37, 38}), (0.87, {28, 29})])
def test_search_muted_and_windows_unmuted(factor, counts):
    # the search is the hand-worked one whatever the unmuted loop does; two periods of 505 ns
    # times factor after ready are 32.3, 37.5 and 28.1 reference cycles
    result = calibrate(loop_of, 1, np.random.default_rng(0), windows_after=3, reference_phase=[PHASE],
                       slow_phase=[0.0], record=True, released_of=released(factor))
    assert result.codes[0] == [16, 8, 12, 14, 13]
    assert result.counts[0][:6] == [30, 38, 34, 31, 32, 33]
    assert set(result.after_ready[0][1:]) <= counts
    assert result.window_drop_share() == (0.0 if factor == 1.0 else 1.0)


@pytest.mark.parametrize("offset, first", [(0.99, (28, 29)), (-0.99, (36, 37)), (0.495, (30, 31))])
def test_release_offset_moves_the_first_window(offset, first):
    # the mute falls on the rising ramp just after the verification closes, so a step of the
    # offset moves the next top trip by offset / S, 125 ns or 4 cycles at 0.99, and the later
    # windows, which see a steady offset, keep their 32 or 33
    release = Release([0.0, 10e-6], [offset, offset])
    result = calibrate(loop_of, 1, np.random.default_rng(0), windows_after=3, reference_phase=[PHASE],
                       slow_phase=[0.0], release=release)
    assert first[0] <= result.after_ready[0][0] <= first[1]
    assert set(result.after_ready[0][1:]) <= {32, 33}


def test_offset_past_the_threshold_trips_at_once():
    result = calibrate(loop_of, 1, np.random.default_rng(0), windows_after=2, reference_phase=[PHASE],
                       slow_phase=[0.0], release=Release([0.0, 10e-6], [1.5, 1.5]))
    assert result.after_ready[0][0] < 28
    assert result.after_ready[0][1] in (32, 33)


def test_release_record():
    release = Release([0.0, 1e-6, 2e-6], [0.2, 0.1, 0.0])
    assert release(np.array([-1e-9, 0.0, 0.5e-6, 1.5e-6, 5e-6])) == pytest.approx([0.0, 0.2, 0.15, 0.05, 0.0])
    for elapsed, offset in (([1e-9, 1e-6], [0.1, 0.1]), ([0.0, 2e-6, 1e-6], [0, 0, 0]), ([0.0, 1e-6], [0.1, np.nan]),
                            ([0.0], [0.1])):
        with pytest.raises(ModelError):
            Release(elapsed, offset)


def test_mute_noise_spreads_the_search():
    def loop(code):
        return Loop(threshold=0.05, delay=5e-9, slope=0.4e6 * (14 + code) / 30)

    # a muted search with 12 ns of jitter misses its first verification in about a tenth of resets
    quiet = calibrate(loop, 400, np.random.default_rng(4))
    assert quiet.ready_within(14) == 1.0
    sigma = 12e-9 * loop(15).slope / math.sqrt(2)
    noisy = calibrate(loop, 400, np.random.default_rng(4), mute_noise=Noise(sigma))
    assert 0.75 < noisy.ready_within(14) < 0.97
