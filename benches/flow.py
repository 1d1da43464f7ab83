"""Stock OpenROAD flow of trng_cal, then slack, routing violations, power and area from the final database."""

import math
import os
import re
import signal
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUN_SCRIPT = ROOT / "flow" / "run.sh"
MEASURE_SCRIPT = ROOT / "flow" / "measure.tcl"
SDC = ROOT / "flow" / "trng_cal.sdc"

FLOW_TIMEOUT = 720
QUERY_TIMEOUT = 120
MEASURE_TIMEOUT = 120

# corner name and the flow variable holding its Liberty
CORNERS = (("slow", "SLOW_LIB_FILES"), ("fast", "FAST_LIB_FILES"), ("typical", "LIB_FILES"))
FOLDERS = ("RESULTS_DIR", "LOG_DIR")


class FlowError(Exception):
    pass


# report parsing

def parse_number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{what}: '{text}' is not a finite number")
    return value


def only_match(pattern, text, what):
    matches = re.findall(pattern, text, re.MULTILINE)
    if len(matches) != 1:
        raise FlowError(f"{what}: expected one line, found {len(matches)}")
    return matches[0]


def worst_slack(report, path_type):
    """Worst slack in ns from report_worst_slack -max or -min."""
    value = only_match(rf"^worst slack {path_type} (\S+)\s*$", report, f"worst slack {path_type}")
    return parse_number(value, f"worst slack {path_type}")


def total_power_w(report):
    """Total power in W from the Total row of report_power."""
    row = only_match(r"^Total((?:\s+\S+){4})\s+\S+%\s*$", report, "power total")
    return parse_number(row.split()[3], "power total")


def logic_cells(report):
    count, area = only_match(r"^logic cells (\S+) area (\S+) um2\s*$", report, "logic cells")
    if not count.isdigit():
        raise FlowError(f"logic cells: '{count}' is not a count")
    return int(count), parse_number(area, "logic cell area")


def unrouted_nets(report):
    count = only_match(r"^unrouted nets (\S+)\s*$", report, "unrouted nets")
    if not count.isdigit():
        raise FlowError(f"unrouted nets: '{count}' is not a count")
    return int(count)


def route_violations(log):
    """DRC violations left by the last iteration of detailed routing."""
    if "[INFO DRT-0198] Complete detail routing." not in log:
        raise FlowError("detailed routing did not complete")
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$", log, re.MULTILINE)
    if not counts:
        raise FlowError("detailed routing log holds no violation count")
    if not counts[-1].isdigit():
        raise FlowError(f"violation count '{counts[-1]}' is not a count")
    return int(counts[-1])


def make_variables(output, names):
    """Values of the flow's print-NAME targets."""
    values = {}
    for line in output.splitlines():
        name, colon, value = line.partition(":")
        if colon and name.strip() in names:
            values[name.strip()] = value.split()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise FlowError(f"the flow does not define {', '.join(missing)}")
    return values


# tool runs

def run_step(command, log_path, timeout, env=None):
    """Run a command with its output in log_path; its whole process group is killed on a time-out."""
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT, env=env,
                                   start_new_session=True)
        try:
            status = process.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise FlowError(f"{command[0]} timed out after {timeout} s, see {log_path}") from None
    if status != 0:
        raise FlowError(f"{command[0]} exited with {status}, see {log_path}")
    return Path(log_path).read_text(errors="replace")


def measure(run_dir, corner, liberty, results):
    env = dict(os.environ, MEASURE_RESULTS=results, MEASURE_LIBERTY=liberty, MEASURE_SDC=str(SDC))
    command = ["openroad", "-no_init", "-no_splash", "-exit", str(MEASURE_SCRIPT)]
    return run_step(command, run_dir / f"measure_{corner}.log", MEASURE_TIMEOUT, env)


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        raise FlowError("SIGNOFF_DIR is not set")
    run_dir = Path(os.environ["SIGNOFF_DIR"]).resolve()
    work = run_dir / "orfs"

    run_step([str(RUN_SCRIPT), str(work)], run_dir / "flow.log", FLOW_TIMEOUT)

    names = [variable for _, variable in CORNERS] + list(FOLDERS)
    query = run_step([str(RUN_SCRIPT), str(work), "-s"] + [f"print-{name}" for name in names],
                     run_dir / "variables.log", QUERY_TIMEOUT)
    variables = make_variables(query, names)
    for name, value in variables.items():
        if len(value) != 1:
            raise FlowError(f"{name} holds {len(value)} entries, one was expected")
    results = variables["RESULTS_DIR"][0]

    reports = {}
    for corner, variable in CORNERS:
        reports[corner] = measure(run_dir, corner, variables[variable][0], results)

    route_log = Path(variables["LOG_DIR"][0]) / "5_2_route.log"
    if not route_log.is_file():
        raise FlowError(f"{route_log} is missing")
    violations = route_violations(route_log.read_text(errors="replace")) + unrouted_nets(reports["slow"])

    setup = worst_slack(reports["slow"], "max")
    hold = worst_slack(reports["fast"], "min")
    power_mw = total_power_w(reports["typical"]) * 1e3
    cells, area = logic_cells(reports["typical"])

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {violations}")
    print(f"power_mw = {power_mw:.4f}")
    print(f"cells = {cells}")
    print(f"area_um2 = {area:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
