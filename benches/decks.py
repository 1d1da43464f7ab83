"""Writing and running the ngspice decks of the command benches."""

import os
import re
import subprocess
from pathlib import Path

from waves import MeasureError

ROOT = Path(__file__).resolve().parent.parent
FAILURE = re.compile(r"(?im)^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|cannot be reused|mismatched")
VALUE = re.compile(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def code_params(code):
    if not 0 <= code < 32:
        raise MeasureError(f"trim code {code} out of range")
    return ".param " + " ".join(f"bit{bit}={(code >> bit) & 1}" for bit in range(5))


def deck(body, folder, name, extra=()):
    """A bench body with the corner's header, the cells and trng_core read in after its title."""
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    lines = Path(body).read_text().replace("$ROOT", str(ROOT)).splitlines()
    wrappers = [ROOT / "ip" / "noise_amp.spice", ROOT / "ip" / "trng_core.spice"]
    text = [lines[0], f'.include "{header}"', f'.include "{netlist}"', *(f'.include "{path}"' for path in wrappers), *extra, *lines[1:]]
    path = Path(folder) / name
    path.write_text("\n".join(text) + "\n")
    return path


def cpu_ticks(pid):
    """User and system clock ticks of a running process, or None once it is gone."""
    try:
        fields = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()
    except (OSError, IndexError):
        return None
    return int(fields[11]) + int(fields[12])


def run_watched(command, folder, handle, stall, poll):
    """Run a command, and stop it if it takes no CPU time for stall seconds.

    Returns the exit code, or None for a stopped run. The Icarus shim of d_cosim can deadlock with
    both of its threads waiting on each other, and such a run sleeps without end.
    """
    process = subprocess.Popen(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    last, idle = None, 0.0
    while True:
        try:
            return process.wait(timeout=poll)
        except subprocess.TimeoutExpired:
            pass
        ticks = cpu_ticks(process.pid)
        idle = idle + poll if ticks is not None and ticks == last else 0.0
        last = ticks
        if idle >= stall:
            process.kill()
            process.wait()
            return None


def ngspice(path, folder, attempts=3, stall=120.0, poll=10.0):
    """Run one deck in batch mode and return the values that it echoed.

    A run that stalls is started again, at most attempts times in all, and each restart is printed.
    """
    path = Path(path)
    log = path.with_suffix(".log")
    for attempt in range(1, attempts + 1):
        with open(log, "w") as handle:
            code = run_watched(["ngspice", "-b", path.name], folder, handle, stall, poll)
        if code is not None:
            break
        print(f"ngspice took no CPU time for {stall:.0f} s on {path.name} and was stopped (attempt {attempt} of {attempts})")
    else:
        raise MeasureError(f"ngspice stalled on {path.name} in all {attempts} attempts; see {log}")
    text = log.read_text(errors="replace")
    if code != 0 or FAILURE.search(text):
        raise MeasureError(f"ngspice failed on {path.name}; see {log}")
    return echoed(text)


def echoed(text):
    values = {}
    for name, word in VALUE.findall(text):
        try:
            values[name] = float(word)
        except ValueError:
            continue
    return values
