"""trng_cal's search and ready window, cycle by cycle on the reference clock, over many resets."""

import math
from dataclasses import dataclass, field, replace

import numpy as np

from model.edges import ModelError, crossing_levels, crossing_noise

REFERENCE_PERIOD = 1 / 32e6
CODE_START = 16
COUNT_MAX = 127
TARGET = 32
READY_LOW = 30
READY_HIGH = 35


@dataclass
class Calibration:
    settle_edges: np.ndarray
    final_code: np.ndarray
    after_ready: np.ndarray
    counts: list = field(default_factory=list)
    codes: list = field(default_factory=list)

    def ready_within(self, periods):
        """Share of resets whose ready rose by the given count of slow rising edges."""
        return float(np.mean((self.settle_edges > 0) & (self.settle_edges <= periods)))

    def window_drop_share(self):
        """Share of the windows after the first ready whose count left 30 to 35."""
        if self.after_ready.size == 0:
            raise ModelError("no window closed after ready")
        return float(np.mean((self.after_ready < READY_LOW) | (self.after_ready > READY_HIGH)))


@dataclass
class Noise:
    """Noise at sp - sn: its rms and, where known, the .noise spectrum that shapes it."""

    sigma: float = 0.0
    frequency: np.ndarray = None
    density: np.ndarray = None


@dataclass
class Release:
    """Offset at sp - sn against the time since the mute fell, held at its last value after the record."""

    elapsed: np.ndarray
    offset: np.ndarray

    def __post_init__(self):
        self.elapsed = np.asarray(self.elapsed, dtype=float)
        self.offset = np.asarray(self.offset, dtype=float)
        if (self.elapsed.ndim != 1 or self.elapsed.size < 2 or self.elapsed.shape != self.offset.shape
                or self.elapsed[0] != 0.0 or not np.all(np.diff(self.elapsed) > 0)
                or not np.all(np.isfinite(self.offset))):
            raise ModelError("the release record must start at the release and run forward")

    def __call__(self, elapsed):
        elapsed = np.asarray(elapsed, dtype=float)
        return np.where(elapsed < 0, 0.0, np.interp(elapsed, self.elapsed, self.offset))


def calibrate(loop_of, resets, rng, windows_after=8, sigma=0.0, frequency=None, density=None,
              tone_amplitude=0.0, tone_frequency=0.0, reference_period=REFERENCE_PERIOD,
              reference_phase=None, slow_phase=None, record=False, released_of=None, mute_noise=None,
              release=None):
    """Resets released at time 0, each with its own reference phase, slow phase and tone phase.

    loop_of(code) gives the muted loop at a trim code and released_of(code) the loop once the mute
    has fallen (loop_of itself when not given). From reset until the first good verification the
    crossings carry mute_noise alone, with no tone through the amplifier, which the same mute
    shorts. After the release they carry the amplifier's noise, its tone path and the release
    offset. The tone's paths through the threshold and the slope stay in both states.
    """
    released_of = loop_of if released_of is None else released_of
    mute_noise = Noise() if mute_noise is None else mute_noise

    # the slowest code runs at most 2.5 times and the fastest 1.6 times the start code's period
    base = loop_of(CODE_START)
    noisy_base = released_of(CODE_START)
    cycles = int(math.ceil((2 * 14 + 2 * windows_after + 6) * 2.5 * base.period / reference_period))
    crossings = int(math.ceil(2 * cycles * reference_period * 1.6 / base.period)) + 8
    slopes = np.full((2, 32), np.nan)
    delays = np.full((2, 32), np.nan)

    def table(codes, muted):
        state = np.where(muted, 0, 1)
        for which, source in ((0, loop_of), (1, released_of)):
            wanted = codes[(state == which) & np.isnan(slopes[which, codes])]
            for code in np.unique(wanted):
                loop = source(int(code))
                slopes[which, code], delays[which, code] = loop.slope, loop.delay
        return slopes[state, codes], delays[state, codes]

    reference_phase = rng.uniform(0, reference_period, resets) if reference_phase is None else np.asarray(reference_phase, dtype=float)
    slow_phase = rng.uniform(0, 1, resets) if slow_phase is None else np.asarray(slow_phase, dtype=float)
    tone_phase = rng.uniform(0, 2 * math.pi, resets)
    noise = crossing_noise(crossings, sigma, 2 / base.period, rng, frequency, density, resets=resets)
    if mute_noise.sigma > 0:
        muted_noise = crossing_noise(crossings, mute_noise.sigma, 2 / base.period, rng, mute_noise.frequency,
                                     mute_noise.density, resets=resets)
    else:
        muted_noise = np.zeros((resets, 1))
    index = np.arange(resets)

    def tone(time, rows):
        return tone_amplitude * np.sin(2 * math.pi * tone_frequency * time + tone_phase[rows])

    # analog state: the last turn, the ramp's direction after it, and the next trip
    trim = np.full(resets, CODE_START)
    muted = np.ones(resets, dtype=bool)
    slope, delay = table(trim, muted)
    half = 2 * base.threshold / slope + 2 * delay
    halves = 2 * np.asarray(slow_phase, dtype=float)
    direction = np.where(halves < 1, 1.0, -1.0)
    turn_time = -np.mod(halves, 1.0) * half
    turn_level = -direction * (base.threshold + slope * delay)
    slow = (direction > 0).astype(np.int64)
    crossing = np.zeros(resets, dtype=np.int64)
    target = np.zeros(resets)
    trip_time = np.zeros(resets)
    release_time = np.full(resets, np.inf)

    def aim(rows, under_way=False):
        # the tone and the release offset are read where the quiet ramp would trip
        quiet = crossing_levels(direction[rows], 0.0, 0.0, base, noisy=False)
        estimate = turn_time[rows] + direction[rows] * (quiet - turn_level[rows]) / slope[rows]
        supply = tone(estimate, rows)
        column = np.minimum(crossing[rows], muted_noise.shape[1] - 1)
        muted_target = crossing_levels(direction[rows], muted_noise[rows, column], supply, replace(base, amplifier_per_volt=0.0))
        released_target = crossing_levels(direction[rows], noise[rows, crossing[rows]], supply, noisy_base)
        if release is not None:
            released_target = released_target - release(estimate - release_time[rows])
        target[rows] = np.where(muted[rows], muted_target, released_target)
        ramp = slope[rows] * (1 + base.slope_per_volt * tone(turn_time[rows], rows))
        trip_time[rows] = turn_time[rows] + direction[rows] * (target[rows] - turn_level[rows]) / ramp
        early = trip_time[rows] < turn_time[rows]
        if under_way:
            # an offset that jumps past the threshold trips the comparator at once
            trip_time[rows] = np.where(early, turn_time[rows], trip_time[rows])
        elif np.any(early):
            raise ModelError("a trip fell before its turn; the noise exceeds the hysteresis")

    aim(index)

    # trng_cal registers
    meta = np.zeros(resets, dtype=np.int64)
    sync = np.zeros(resets, dtype=np.int64)
    last = np.zeros(resets, dtype=np.int64)
    arm = np.zeros(resets, dtype=np.int64)
    counting = np.zeros(resets, dtype=bool)
    second = np.zeros(resets, dtype=bool)
    count = np.zeros(resets, dtype=np.int64)
    trial = np.full(resets, CODE_START)
    searching = np.ones(resets, dtype=bool)
    mute = np.ones(resets, dtype=bool)
    ready = np.zeros(resets, dtype=bool)

    rising = np.zeros(resets, dtype=np.int64)
    settle = np.zeros(resets, dtype=np.int64)
    after = np.full((resets, windows_after), -1)
    closed = np.zeros(resets, dtype=np.int64)
    counts = [[] for _ in range(resets)] if record else []
    codes = [[int(CODE_START)] for _ in range(resets)] if record else []

    for cycle in range(1, cycles + 1):
        now = reference_phase + cycle * reference_period

        # slow edges up to this clock edge
        while True:
            edge_time = trip_time + delay
            due = edge_time <= now
            if not np.any(due):
                break
            rows = index[due]
            turn_level[rows] = target[rows] + direction[rows] * slope[rows] * delay[rows]
            turn_time[rows] = edge_time[rows]
            direction[rows] = -direction[rows]
            slow[rows] = (direction[rows] > 0).astype(np.int64)
            rising[rows] += ((direction[rows] > 0) & (edge_time[rows] > 0)).astype(np.int64)
            crossing[rows] += 1
            if np.any(crossing >= crossings):
                raise ModelError("the noise sequence ran out")
            aim(rows)

        # registers, from their values before the edge
        rise = (arm >= 3) & (sync == 1) & (last == 0)
        window_end = rise & counting & second
        good = (count >= READY_LOW) & (count <= READY_HIGH)

        next_count = np.where(rise & (~counting | second), 1, np.where(counting, np.minimum(count + 1, COUNT_MAX), count))
        next_second = np.where(rise, counting & ~second, second)
        next_counting = counting | rise

        deciding = window_end & searching
        keep = count >= TARGET
        next_trim = np.where(deciding, np.where(keep, trim | (trial >> 1), (trim & ~trial) | (trial >> 1)), trim)
        next_trial = np.where(deciding, trial >> 1, trial)
        next_searching = np.where(deciding, trial != 1, searching)
        verifying = window_end & ~searching
        next_mute = mute & ~(verifying & good)
        next_ready = np.where(counting & (count > READY_HIGH), False, np.where(verifying, good, ready))

        rows = index[window_end & (settle > 0) & (closed < windows_after)]
        after[rows, closed[rows]] = count[rows]
        closed[rows] += 1
        if record:
            for row in index[window_end]:
                counts[row].append(int(count[row]))

        newly_ready = next_ready & ~ready & (settle == 0)
        settle[newly_ready] = rising[newly_ready]

        meta, sync, last = slow.copy(), meta, sync
        arm = np.minimum(arm + 1, 3)
        counting, second, count = next_counting, next_second, next_count
        changed = next_trim != trim
        unmuted = mute & ~next_mute
        trim, trial, searching, mute, ready = next_trim, next_trial, next_searching, next_mute, next_ready
        if record:
            for row in index[changed]:
                codes[row].append(int(trim[row]))

        # a new code or the end of the mute takes effect on the ramp under way
        muted = muted & ~unmuted
        release_time[unmuted] = now[unmuted]
        moved = changed | unmuted
        retarget = index[moved & (trip_time > now)]
        if retarget.size:
            level = turn_level[retarget] + direction[retarget] * slope[retarget] * (now[retarget] - turn_time[retarget])
            turn_level[retarget] = level
            turn_time[retarget] = now[retarget]
        slope[moved], delay[moved] = table(trim[moved], muted[moved])
        if retarget.size:
            aim(retarget, under_way=True)

        if np.all(closed >= windows_after):
            break

    short = np.count_nonzero((settle > 0) & (closed < windows_after))
    if short:
        raise ModelError(f"{short} resets closed fewer than {windows_after} windows after ready")
    return Calibration(settle, trim, after[settle > 0], counts, codes)
