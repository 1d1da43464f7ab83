"""Calibration-logic bench: trng_cal and its self-checking testbench compiled from source and run in Icarus."""

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waves import MeasureError, figure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "trng_cal.sv", ROOT / "benches" / "trng_cal_tb.sv"]
FIGURES = ("failures", "unknown_outputs")
TIME_LIMIT = 120


def logic_figures(log):
    """Both counts from the testbench's log, which must also print one FAIL line per failure."""
    values = {}
    for line in log.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(.*?)\s*", line)
        if not match or match.group(1) not in FIGURES:
            continue
        name, text = match.groups()
        if name in values:
            raise MeasureError(f"{name} is printed twice")
        if not re.fullmatch(r"\d+", text):
            raise MeasureError(f"{name} = {text!r} is not a count")
        values[name] = int(text)

    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise MeasureError("no line for " + " and ".join(missing))
    reported = sum(line.startswith("FAIL ") for line in log.splitlines())
    if reported != values["failures"]:
        raise MeasureError(f"{reported} FAIL lines against failures = {values['failures']}")
    return values


def run(command, folder, log_name, limit=TIME_LIMIT):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=limit)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{command[0]} ran past {limit} s")
    except OSError as error:
        raise MeasureError(f"{command[0]}: {error}")
    (Path(folder) / log_name).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"{command[0]} exited with {result.returncode}: {result.stderr.strip()[-800:]}")
    return result.stdout


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    try:
        run(["iverilog", "-g2012", "-o", "trng_cal_tb.vvp"] + [str(path) for path in SOURCES],
            folder, "compile.log")
        log = run(["vvp", "-n", "trng_cal_tb.vvp"], folder, "logic.log")
        values = logic_figures(log)
    except MeasureError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for line in log.splitlines():
        if line.startswith(("FAIL ", "search ", "latency: ")):
            print(line)
    for name in FIGURES:
        print(figure(name, values[name]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
