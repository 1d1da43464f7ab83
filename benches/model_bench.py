"""Jitter model: block simulations at the corner, then slow edges, raw bits and calibration in Python."""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from decks import ROOT, code_params, deck, ngspice  # noqa: E402
from estimate import noise_rms  # noqa: E402
from model_waves import (comparator_delay, held_state, initial_solution, mean_magnitude, period_and_duty,  # noqa: E402
                         ramp_slopes, release_change, slow_edges, window_mean)
from waves import MeasureError, figure, read_table  # noqa: E402

from model.calibration import REFERENCE_PERIOD, Noise, Release, calibrate  # noqa: E402
from model.edges import BAND, TONE_AMPLITUDE, TONE_FREQUENCY, Loop, ModelError, Ring, Tone, raw_bits  # noqa: E402
from model.statistics import BitFileError, read_bits, stream_report, write_bits  # noqa: E402

RELEASE = 0.1e-6
SUPPLY_STEP = 0.05
STEP_SETTLE = 30e-9
RING_STEP = 0.2e-6
RING_STOP = 0.34e-6
RING_START = 30e-9
BITS = 10**6
RESETS = 10000
WINDOWS_AFTER = 8
SEED = 1990
TURN_PAST = 10e-3
MUTE_ON = ".param mute=0\n"
RESET_HELD = 0.5e-6
READY_PERIODS = 13
RELEASE_WATCH = 4e-6
RELEASE_SKIP = 50e-9
RELEASE_SPAN = 100e-9
TRIM_NODES = ["t0", "t1", "t2", "t3", "t4"]


class Blocks:
    """Block simulations of one corner, each run once and only when the model first needs it."""

    def __init__(self, folder, vdd):
        self.folder = folder
        self.vdd = vdd
        self.slopes, self.delays, self.runs = {}, {}, {}
        self.reset_state = None
        self.sides = None
        self.comparator()

    def run(self, body, name, extra=(), muted=False):
        return ngspice(self.write(body, name, extra, muted), self.folder)

    def write(self, body, name, extra=(), muted=False):
        path = deck(ROOT / "benches" / body, self.folder, name, extra)
        if muted:
            text = path.read_text()
            if MUTE_ON not in text:
                raise MeasureError(f"{body} has no mute parameter line")
            path.write_text(text.replace(MUTE_ON, ".param mute=1\n"))
        return path

    def comparator(self):
        values = self.run("model_comparator.sp", "comparator.sp")
        up, down = values["up_threshold_mv"] * 1e-3, values["down_threshold_mv"] * 1e-3
        self.up, self.down = up, down
        self.threshold = (up - down) / 2
        self.offset = (up + down) / 2
        self.threshold_per_volt = (values["up_mv_per_v"] - values["down_mv_per_v"]) / 2 * 1e-3
        self.offset_per_volt = (values["up_mv_per_v"] + values["down_mv_per_v"]) / 2 * 1e-3
        if not self.threshold > 0:
            raise MeasureError("the comparator shows no hysteresis")

    def delay(self, code):
        if code not in self.delays:
            slope = self.slope(code)
            turns = f"ramp_low={self.down - TURN_PAST:.5e} ramp_high={self.up + TURN_PAST:.5e}"
            self.run("model_delay.sp", f"delay{code}.sp", [f".param slope={slope:.6e} {turns}"])
            table = read_table(self.folder / "delay.dat", ["time", "v(ramp)", "v(slow)"])
            self.delays[code] = comparator_delay(table["time"], table["v(ramp)"], table["v(slow)"], self.vdd / 2, self.up, self.down)
        return self.delays[code]

    def loop_run(self, code, stop, step_time, muted=True):
        """One run of the slow loop from its operating point in reset.

        The loop runs on in reset, so its operating point falls back on ngspice's transient op,
        which costs more than the rest of a short run. The first run's initial solution, muted as
        after power-up, is therefore the starting point (uic) of the later ones, where only the trim
        bits and their switches differ, and the mute in the unmuted run.
        """
        extra = [code_params(code), f".param release={RELEASE:.4e} stop_time={stop:.4e} step_time={step_time:.4e} supply_step={SUPPLY_STEP}"]
        if self.reset_state:
            extra.append(f'.include "{self.reset_state}"')
            extra += [f".ic v({node})={self.vdd * ((code >> bit) & 1)}" for bit, node in enumerate(TRIM_NODES)]
        state = "" if muted else "_unmuted"
        path = self.write("model_loop.sp", f"loop{code}{state}.sp", extra, muted)
        if self.reset_state:
            text = path.read_text()
            if ".tran 0.5n {stop_time}\n" not in text:
                raise MeasureError("the loop deck lacks its .tran line")
            path.write_text(text.replace(".tran 0.5n {stop_time}\n", ".tran 0.5n {stop_time} uic\n"))
        ngspice(path, self.folder)
        if not self.reset_state:
            state = held_state(initial_solution(path.with_suffix(".log").read_text(errors="replace")), set(TRIM_NODES))
            self.reset_state = self.folder / "reset_state.spice"
            self.reset_state.write_text("\n".join(state) + "\n")
        table = read_table(self.folder / "loop.dat", ["time", "sdiff", "v(slow)"])
        rising, falling = slow_edges(table["time"], table["v(slow)"], self.vdd / 2, RELEASE)
        edges = np.sort(np.concatenate((rising, falling)))
        if edges.size == 0:
            raise MeasureError(f"the slow loop does not run at code {code}")
        return table, rising, edges

    def period_estimate(self, code):
        """A run length from the nearest simulated code, scaled by the pump's 14 + code units."""
        if not self.slopes:
            return 600e-9
        known = min(self.slopes, key=lambda other: abs(other - code))
        slope = self.slopes[known] * (14 + code) / (14 + known)
        return 4 * self.threshold / slope + 4 * self.delays.get(known, 10e-9)

    def slope(self, code):
        """Slope at sp - sn, the mean of the rising and falling ramps' magnitudes.

        The first run takes one ramp each way after the first slow edge past reset release. Later
        runs stop after one full ramp, scaled by the first run's ratio of the mean to that ramp's
        direction, since the pump's source and sink differ by about a percent.
        """
        if code not in self.slopes:
            length = self.period_estimate(code)
            ramps = 1.15 if self.sides else 1.65
            for attempt in range(2):
                stop = RELEASE + (ramps + attempt) * length
                table, _, edges = self.loop_run(code, stop, 2 * stop)
                try:
                    slopes = ramp_slopes(table["time"], table["sdiff"], edges, edges[0], stop)
                    if not self.sides:
                        mean = mean_magnitude(slopes[:2])
                        self.sides = {1.0: mean / slopes[slopes > 0][0], -1.0: -mean / slopes[slopes < 0][0]}
                    break
                except MeasureError:
                    if attempt:
                        raise
            self.slopes[code] = abs(slopes[0]) * self.sides[float(np.sign(slopes[0]))]
            self.runs[code] = stop - RELEASE
        return self.slopes[code]

    def final(self, code, period, muted):
        """Period and slope at the final code over two periods.

        Muted, the run stops there and its slope replaces the search's. Unmuted, the supply then
        steps and the slope after the step gives the pump's supply sensitivity.
        """
        step_time = RELEASE + 2.1 * period
        stop = step_time if muted else step_time + STEP_SETTLE + 1.1 * period
        table, rising, edges = self.loop_run(code, stop, 2 * stop if muted else step_time, muted)
        time, sdiff = table["time"], table["sdiff"]
        rising = rising[(rising >= edges[0]) & (rising < step_time)]
        if rising.size < 2:
            raise MeasureError(f"fewer than two rising slow edges in two periods at code {code}")
        before = ramp_slopes(time, sdiff, edges, edges[0], step_time)
        if muted:
            self.slopes[code] = mean_magnitude(before)
            self.runs[code] = stop - RELEASE
        else:
            after = ramp_slopes(time, sdiff, edges, step_time + STEP_SETTLE, stop)
            same = before[np.sign(before) == np.sign(after[0])]
            if same.size == 0:
                raise MeasureError("no ramp before the supply step runs the same way as the one after it")
            self.unmuted_slope = mean_magnitude(before)
            self.slope_per_volt = (abs(after[0]) / abs(same[-1]) - 1) / SUPPLY_STEP
            self.unmuted_run = stop - RELEASE
        return rising[1] - rising[0]

    def noise(self, code, muted=False):
        self.run("whole_noise.sp", "noise_muted.sp" if muted else "noise.sp", [code_params(code)], muted)
        spectrum = read_table(self.folder / "noise.dat", ["frequency", "onoise_spectrum"])
        frequency, density = spectrum["frequency"], spectrum["onoise_spectrum"]
        return Noise(noise_rms(frequency, density, *BAND), frequency, density)

    def release(self, period):
        """ap - an across the mute release, READY_PERIODS slow periods after reset release.

        Returns the step, the change at the end of the record, and the offset at sp - sn (half the
        change of ap - an) against the time since release.
        """
        unmute = RESET_HELD + READY_PERIODS * period
        stop = unmute + RELEASE_WATCH
        extra = [f".param release={RESET_HELD:.4e} unmute={unmute:.4e} stop_time={stop:.4e}"]
        self.run("model_release.sp", "release.sp", extra)
        table = read_table(self.folder / "release.dat", ["time", "adiff"])
        elapsed, change = release_change(table["time"], table["adiff"], unmute)
        step = window_mean(elapsed, change, RELEASE_SKIP, RELEASE_SKIP + RELEASE_SPAN)
        end = window_mean(elapsed, change, elapsed[-1] - RELEASE_SPAN, elapsed[-1])
        return step, end, Release(elapsed, change / 2)

    def amplifier_per_volt(self):
        values = self.run("model_psrr.sp", "psrr.sp")
        return values["amplifier_mv_per_v"] * 1e-3

    def ring(self):
        extra = [f".param step_time={RING_STEP:.4e} supply_step={SUPPLY_STEP} stop_time={RING_STOP:.4e} record_time=0"]
        self.run("model_ring.sp", "ring.sp", extra)
        table = read_table(self.folder / "ring.dat", ["time", "v(fast)"])
        time, fast = table["time"], table["v(fast)"]
        period, duty = period_and_duty(time, fast, self.vdd / 2, RING_START, RING_STEP)
        stepped, _ = period_and_duty(time, fast, (self.vdd + SUPPLY_STEP) / 2, RING_STEP + STEP_SETTLE, RING_STOP)
        return Ring(period, duty, (period / stepped - 1) / SUPPLY_STEP)

    def loop(self, code, amplifier_per_volt=0.0, slope_per_volt=0.0, scale=1.0):
        return Loop(self.threshold, self.delay(code), self.slope(code) * scale, self.threshold_per_volt,
                    self.offset_per_volt, slope_per_volt, amplifier_per_volt)


def fitted(blocks, slope_per_volt, amplifier_per_volt=0.0, scale=1.0):
    """Loops at every code: simulated where the search went, a straight line in the code elsewhere.

    The simulated slopes are the muted loop's. scale turns them into the unmuted loop's, by the
    ratio of the two at the final code.
    """
    codes = np.array(sorted(blocks.slopes))
    slope_line = np.polyfit(codes, [blocks.slopes[code] for code in codes], 1)
    delay_line = np.polyfit(codes, [blocks.delay(code) for code in codes], 1)

    def loop_of(code):
        if code in blocks.slopes:
            return blocks.loop(code, amplifier_per_volt, slope_per_volt, scale)
        return Loop(blocks.threshold, float(np.polyval(delay_line, code)), float(np.polyval(slope_line, code)) * scale,
                    blocks.threshold_per_volt, blocks.offset_per_volt, slope_per_volt, amplifier_per_volt)

    return loop_of


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    rng = np.random.default_rng(SEED)
    try:
        blocks = Blocks(folder, vdd)

        # the model's own search, noiseless and muted, simulating each code when it first needs it
        search = calibrate(blocks.loop, 1, rng, reference_phase=[0.5 * REFERENCE_PERIOD], slow_phase=[0.0],
                           windows_after=1, record=True)
        if search.settle_edges[0] == 0:
            raise ModelError("the noiseless search never reached ready")
        code = int(search.final_code[0])

        # the final code in both mute states
        muted_period = blocks.final(code, blocks.loop(code).period, muted=True)
        transistor_period = blocks.final(code, muted_period, muted=False)
        scale = blocks.unmuted_slope / blocks.slopes[code]
        model_period = blocks.loop(code, scale=scale).period
        step, settled, release = blocks.release(transistor_period)

        mute_noise = blocks.noise(code, muted=True)
        noise = blocks.noise(code)
        sigma = noise.sigma
        amplifier_per_volt = blocks.amplifier_per_volt() / 2
        ring = blocks.ring()
        loop = blocks.loop(code, amplifier_per_volt, blocks.slope_per_volt, scale)
        jitter = math.sqrt(2) * sigma / loop.slope
        mute_jitter = math.sqrt(2) * mute_noise.sigma / blocks.slopes[code]

        # raw bits with the tone, then the white part of the noise alone
        bits = raw_bits(BITS, loop, ring, sigma, rng, Tone(phase=rng.uniform(0, 2 * math.pi)), noise.frequency, noise.density)
        write_bits(folder / "bits.bin", bits)
        report = stream_report(read_bits(folder / "bits.bin"))
        white = stream_report(raw_bits(BITS, loop, ring, sigma, rng))

        resets = calibrate(fitted(blocks, blocks.slope_per_volt), RESETS, rng, windows_after=WINDOWS_AFTER,
                           sigma=sigma, frequency=noise.frequency, density=noise.density,
                           tone_amplitude=TONE_AMPLITUDE, tone_frequency=TONE_FREQUENCY,
                           released_of=fitted(blocks, blocks.slope_per_volt, amplifier_per_volt, scale),
                           mute_noise=mute_noise, release=release)

        period_per_volt = (4 * blocks.threshold_per_volt / loop.slope
                           - 4 * blocks.threshold * blocks.slope_per_volt / loop.slope)
        print(figure("entropy_bits", report["entropy_bits"]))
        print(figure("period_error_pct", abs(model_period - transistor_period) / transistor_period * 100))
        print(figure("ready_14_pct", resets.ready_within(14) * 100))
        print(figure("window_drop_pct", resets.window_drop_share() * 100))
        print(figure("entropy_white_bits", white["entropy_bits"]))
        print(figure("bias", report["bias"]))
        print(figure("lag1", report["lag1"]))
        print(figure("monobit_p", report["monobit_p"]))
        print(figure("runs_p", report["runs_p"]))
        print(figure("lag1_p", report["lag1_p"]))
        print(figure("trim_code", code))
        print(figure("slow_period_model_ns", model_period * 1e9))
        print(figure("slow_period_tran_ns", transistor_period * 1e9))
        print(figure("slow_period_muted_tran_ns", muted_period * 1e9))
        print(figure("mute_period_shift_pct", (muted_period / transistor_period - 1) * 100))
        print(figure("slope_muted_mv_per_ns", blocks.slopes[code] * 1e-6))
        print(figure("release_step_mv", step * 1e3))
        print(figure("release_end_mv", settled * 1e3))
        print(figure("sigma_sp_muted_mv", mute_noise.sigma * 1e3))
        print(figure("count_noise_muted_cycles", math.sqrt(7) * mute_jitter / REFERENCE_PERIOD))
        print(figure("vh_mv", blocks.threshold * 1e3))
        print(figure("offset_mv", blocks.offset * 1e3))
        print(figure("delay_ns", loop.delay * 1e9))
        print(figure("slope_mv_per_ns", loop.slope * 1e-6))
        print(figure("sigma_sp_mv", sigma * 1e3))
        print(figure("jitter_ns", jitter * 1e9))
        print(figure("jitter_fast_periods", jitter / ring.period))
        print(figure("fast_period_ns", ring.period * 1e9))
        print(figure("duty_pct", ring.duty * 100))
        print(figure("tone_mhz", TONE_FREQUENCY * 1e-6))
        print(figure("amplifier_mv_per_v", amplifier_per_volt * 2e3))
        print(figure("vh_mv_per_v", blocks.threshold_per_volt * 1e3))
        print(figure("offset_mv_per_v", blocks.offset_per_volt * 1e3))
        print(figure("slope_pct_per_v", blocks.slope_per_volt * 100))
        print(figure("slow_period_ns_per_v", period_per_volt * 1e9))
        print(figure("ring_frequency_pct_per_v", ring.frequency_per_volt * 100))
        print(figure("ready_13_pct", resets.ready_within(13) * 100))
        print(figure("resets", RESETS))
        print(figure("windows_after_ready", resets.after_ready.size))
        print("search: " + ", ".join(f"code {trial}" for trial in search.codes[0]) + f", window counts {search.counts[0]}")
        print("simulated codes, muted: " + ", ".join(f"{trial} ({blocks.runs[trial] * 1e6:.2f} us)" for trial in sorted(blocks.runs))
              + f"; unmuted: {code} ({blocks.unmuted_run * 1e6:.2f} us)")
    except (MeasureError, ModelError, BitFileError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
