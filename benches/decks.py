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


def ngspice(path, folder):
    """Run one deck in batch mode and return the values that it echoed."""
    path = Path(path)
    log = path.with_suffix(".log")
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0 or FAILURE.search(text):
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
