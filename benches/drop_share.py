"""Ready drops of the whole-circuit runs against the model's share of windows that drop ready."""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

LEVEL = 0.05
SAMPLE = re.compile(r"^(?P<corner>\w+?)_sample_\d+$")
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
LOG = "command.log"


class CompareError(Exception):
    pass


def corner_of(run):
    match = SAMPLE.match(run)
    return match.group("corner") if match else run


def read_figures(path):
    """The 'name = value' lines of a bench's log, as text."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CompareError(f"cannot read {path}: {error}") from error
    values = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            values[match.group(1)] = match.group(2)
    return values


def bench_runs(folder, bench):
    """The run folders of one bench in a sign-off folder or in its spec/."""
    folder = Path(folder)
    root = (folder / "spec" if (folder / "spec").is_dir() else folder) / bench
    if not root.is_dir():
        raise CompareError(f"{root} is missing")
    runs = sorted(path for path in root.iterdir() if path.is_dir())
    if not runs:
        raise CompareError(f"{root} holds no run")
    return runs


def figure_of(values, name, path):
    if name not in values:
        raise CompareError(f"{path} holds no {name}")
    try:
        value = float(values[name])
    except ValueError as error:
        raise CompareError(f"{path}: {name} = {values[name]} is not a number") from error
    if not math.isfinite(value):
        raise CompareError(f"{path}: {name} is not a number")
    return value


def whole_counts(folder):
    """Drops and windows after ready of every whole run, by run name."""
    counts = {}
    for run in bench_runs(folder, "whole"):
        values = read_figures(run / LOG)
        drops = figure_of(values, "ready_drops", run / LOG)
        windows = figure_of(values, "windows_after_ready", run / LOG)
        counts[run.name] = check_count(run.name, drops, windows)
    return counts


def model_shares(folder):
    """The model's window_drop_pct at each corner, as a share."""
    shares = {}
    for run in bench_runs(folder, "model"):
        values = read_figures(run / LOG)
        shares[run.name] = check_share(run.name, figure_of(values, "window_drop_pct", run / LOG))
    return shares


def check_count(run, drops, windows):
    if drops != int(drops) or windows != int(windows) or not 0 <= drops <= windows or windows < 1:
        raise CompareError(f"{run}: {drops} drops in {windows} windows is not a count")
    return int(drops), int(windows)


def check_share(corner, percent):
    if not 0 <= percent <= 100:
        raise CompareError(f"{corner}: a drop share of {percent} % is out of range")
    return percent / 100


def parse_pairs(items, parse, what):
    pairs = {}
    for item in items:
        name, separator, text = item.partition("=")
        if not separator or not name:
            raise CompareError(f"'{item}' is not NAME=VALUE")
        if name in pairs:
            raise CompareError(f"{what} {name} is given twice")
        pairs[name] = parse(name, text)
    return pairs


def parse_count(run, text):
    drops, separator, windows = text.partition("/")
    try:
        return check_count(run, float(drops), float(windows))
    except ValueError as error:
        raise CompareError(f"{run}: '{text}' is not DROPS/WINDOWS") from error


def parse_share(corner, text):
    try:
        return check_share(corner, float(text))
    except ValueError as error:
        raise CompareError(f"{corner}: '{text}' is not a percentage") from error


def count_distribution(windows, shares):
    """Probability of each total count, each window dropping on its own at its share."""
    probability = np.array([1.0])
    for count, share in zip(windows, shares):
        for _ in range(count):
            probability = np.concatenate((probability * (1 - share), [0.0])) + np.concatenate(([0.0], probability * share))
    return probability


def two_sided(probability, observed):
    """Expected count, and the probability of a count at least as far from it as the one observed."""
    counts = np.arange(probability.size)
    expected = float(np.sum(counts * probability))
    distance = abs(observed - expected)
    far = np.abs(counts - expected) >= distance - 1e-9
    return expected, float(min(1.0, np.sum(probability[far])))


def compare(counts, shares, level=LEVEL):
    if not counts:
        raise CompareError("no whole run to compare")
    rows = []
    for run, (drops, windows) in sorted(counts.items()):
        corner = corner_of(run)
        if corner not in shares:
            raise CompareError(f"no model share for {run} at corner {corner}")
        rows.append((run, corner, drops, windows, shares[corner]))
    probability = count_distribution([row[3] for row in rows], [row[4] for row in rows])
    observed = sum(row[2] for row in rows)
    expected, p_value = two_sided(probability, observed)
    return {"rows": rows, "observed": observed, "windows": sum(row[3] for row in rows),
            "expected": expected, "p_value": p_value, "agree": p_value >= level, "level": level}


def report(result):
    lines = [f"{'run':14s} {'corner':8s} {'drops':>5s} {'windows':>7s} {'model %':>8s} {'expected':>8s}"]
    for run, corner, drops, windows, share in result["rows"]:
        lines.append(f"{run:14s} {corner:8s} {drops:5d} {windows:7d} {share * 100:8.3f} {windows * share:8.3f}")
    lines.append(f"drop_observed = {result['observed']}")
    lines.append(f"drop_windows = {result['windows']}")
    lines.append(f"drop_expected = {result['expected']:.4g}")
    lines.append(f"drop_p = {result['p_value']:.4g}")
    verdict = "agree" if result["agree"] else "disagree"
    lines.append(f"whole bench and model {verdict} at the {result['level'] * 100:g} % level "
                 f"(two-sided, windows taken as independent)")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", help="sign-off folder, such as build/signoff/trng, or its spec folder")
    parser.add_argument("--whole", action="extend", nargs="+", default=[], metavar="RUN=DROPS/WINDOWS")
    parser.add_argument("--model", action="extend", nargs="+", default=[], metavar="CORNER=PERCENT")
    parser.add_argument("--level", type=float, default=LEVEL)
    args = parser.parse_args(argv)
    try:
        if not 0 < args.level < 1:
            raise CompareError(f"a level of {args.level} is not a probability")
        if args.whole:
            counts = parse_pairs(args.whole, parse_count, "run")
        elif args.run:
            counts = whole_counts(args.run)
        else:
            raise CompareError("give --run or --whole")
        if args.model:
            shares = parse_pairs(args.model, parse_share, "corner")
        elif args.run:
            shares = model_shares(args.run)
        else:
            raise CompareError("give --run or --model")
        result = compare(counts, shares, args.level)
    except CompareError as error:
        print(f"drop_share: {error}", file=sys.stderr)
        return 2
    print(report(result))
    return 0 if result["agree"] else 1


if __name__ == "__main__":
    sys.exit(main())
