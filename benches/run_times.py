"""Run time of every bench in the sign-off folders, summed over its corners and samples."""

import sys
from pathlib import Path


def run_seconds(folder):
    stamps = [path.stat().st_mtime for path in folder.iterdir() if path.is_file()]
    if len(stamps) < 2:
        raise ValueError(f"{folder} holds no finished run")
    return max(stamps) - min(stamps)


def bench_times(root, configs):
    """Seconds and run count of each CONFIG/BENCH, from each run folder's file times."""
    times = {}
    for config in configs:
        spec = Path(root) / config / "spec"
        if not spec.is_dir():
            raise ValueError(f"{spec} is missing")
        for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
            runs = [path for path in bench.iterdir() if path.is_dir()]
            if not runs:
                raise ValueError(f"{bench} holds no run")
            times[f"{config}/{bench.name}"] = (sum(run_seconds(run) for run in runs), len(runs))
    return times


def main(root, configs):
    try:
        times = bench_times(root, configs)
    except (OSError, ValueError) as error:
        print(f"run_times: {error}", file=sys.stderr)
        return 1
    if not times:
        print(f"run_times: no bench runs under {root}", file=sys.stderr)
        return 1
    print("bench run time, summed over runs (each run is one ngspice thread at a time)")
    for name, (seconds, count) in times.items():
        print(f"  {name:32s} {count:3d} runs {seconds / 60:7.1f} min")
    print(f"  {'total':32s}          {sum(seconds for seconds, _ in times.values()) / 60:7.1f} min")
    return 0


if __name__ == "__main__":
    if len(sys.argv) < 3:
        print("usage: run_times.py ROOT CONFIG [CONFIG ...]", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(sys.argv[1], sys.argv[2:]))
