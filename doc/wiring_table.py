#!/usr/bin/env python3
"""Wiring capacitance of the p and n halves of every differential net of the drawn cells.

Sums the extracted wiring capacitors (Cw...) on each net of build/extracted/CELL.spice and prints
a table of the pairs for doc/layout_symmetry.md.
"""

import argparse
import re
import sys
from pathlib import Path

PAIRS = {
    "noise_amp_core": [
        ("outp", "outn"), ("inp", "inn"), ("firstp", "firstn"), ("foldp", "foldn"),
        ("drainp", "drainn"), ("sinkp", "sinkn"), ("zerop", "zeron"), ("mutecp", "mutecn"),
        ("nullcp", "nullcn"),
    ],
    "noise_amp_network": [
        ("np", "nn"), ("xp", "xn"), ("inp", "inn"), ("fbp9", "fbn9"), ("outp", "outn"), ("ap", "an"),
    ],
    "noise_mirror": [
        ("np", "nn"), ("ib_a", "ib_b"), ("xa_own", "xb_own"), ("xa_gate", "xb_gate"), ("xa_cg", "xb_cg"),
        ("xa_drain", "xb_drain"), ("xa_hold", "xb_hold"), ("xa_bin", "xb_bin"), ("xa_bout", "xb_bout"),
        ("xa_follow", "xb_follow"),
    ],
}

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
VALUE = re.compile(r"^([0-9.]+(?:[eE][-+]?[0-9]+)?)([afpnum]?)$")


def wiring(path):
    """Total wiring capacitance in farads on each net of an extracted netlist."""
    totals = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.startswith("Cw"):
            continue
        fields = line.split()
        match = VALUE.match(fields[3]) if len(fields) >= 4 else None
        if match is None:
            raise ValueError(f"{path}:{number}: unreadable wiring capacitor: {line}")
        value = float(match.group(1)) * SCALE[match.group(2)]
        for net in fields[1:3]:
            totals[net] = totals.get(net, 0.0) + value
    if not totals:
        raise ValueError(f"{path}: no wiring capacitors")
    return totals


def rows(cell, totals):
    out = []
    for p, n in PAIRS[cell]:
        if p not in totals or n not in totals:
            raise ValueError(f"{cell}: net {p if p not in totals else n} has no wiring capacitance")
        out.append((p, n, totals[p] * 1e15, totals[n] * 1e15))
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default="build/extracted")
    args = parser.parse_args(argv)
    print("| cell | nets | p (fF) | n (fF) | p - n (fF) |")
    print("|---|---|---|---|---|")
    try:
        for cell in PAIRS:
            for p, n, cp, cn in rows(cell, wiring(Path(args.folder) / f"{cell}.spice")):
                print(f"| {cell} | {p} / {n} | {cp:.2f} | {cn:.2f} | {cp - cn:+.2f} |")
    except (OSError, ValueError) as error:
        print(f"wiring_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
