"""Merge the parallel fingers of an extracted netlist into multi-finger devices.

Magic writes every finger of a drawn transistor as its own instance, which multiplies the model
evaluations of a transient several times over. Fingers with the same gate, body, model, length and
finger width between the same two nets become one device with nf fingers and the summed width and
junctions, as the schematic writes them. Wiring capacitors, resistors and capacitors pass unchanged.
"""

import re
import sys
from pathlib import Path

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)(meg|[tgkmunpfa])?$", re.IGNORECASE)
MOS = ("nfet", "pfet")


class NetlistError(ValueError):
    pass


def value(word):
    match = NUMBER.match(word)
    if not match:
        raise NetlistError(f"not a number: {word}")
    scale = SUFFIX[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def parse_device(line):
    words = line.split()
    params = {}
    nets = []
    for word in words[1:]:
        if "=" in word:
            key, _, text = word.partition("=")
            params[key.lower()] = value(text)
        else:
            nets.append(word)
    if len(nets) != 5:
        raise NetlistError(f"a transistor needs four nets and a model: {line}")
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"transistor without {key}: {line}")
    return words[0], nets[:4], nets[4], params


def merge_block(lines):
    """Merged lines of one subcircuit body, transistors first in their first order."""
    groups = {}
    others = []
    for line in lines:
        if line.startswith(("X", "x", "M", "m")) and any(kind in line for kind in MOS):
            name, (drain, gate, source, body), model, params = parse_device(line)
            pair = tuple(sorted((drain, source)))
            key = (pair, gate, body, model, params["l"], params["w"] / params.get("nf", 1))
            swapped = (drain, source) != pair
            group = groups.setdefault(key, {"name": name, "count": 0, "w": 0.0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0})
            group["count"] += int(params.get("nf", 1))
            group["w"] += params["w"]
            for side, other in (("ad", "as"), ("pd", "ps")):
                group[side] += params.get(other if swapped else side, 0.0)
                group[other] += params.get(side if swapped else other, 0.0)
        else:
            others.append(line)
    merged = []
    for (pair, gate, body, model, length, _), group in groups.items():
        merged.append(
            f"{group['name']} {pair[0]} {gate} {pair[1]} {body} {model} w={group['w']:.6g} l={length:.6g} "
            f"nf={group['count']} ad={group['ad']:.6g} as={group['as']:.6g} pd={group['pd']:.6g} ps={group['ps']:.6g}"
        )
    return merged + others


def merge(text):
    out, body, inside = [], [], False
    for line in text.splitlines():
        if line.lower().startswith(".subckt"):
            if inside:
                raise NetlistError("nested .subckt")
            inside = True
            out.append(line)
        elif line.lower().startswith(".ends"):
            if not inside:
                raise NetlistError(".ends without .subckt")
            out.extend(merge_block(body))
            out.append(line)
            body, inside = [], False
        elif inside:
            if line.startswith("+"):
                raise NetlistError("continuation lines are not expected in Magic's netlist")
            body.append(line)
        else:
            out.append(line)
    if inside:
        raise NetlistError("netlist ends inside a .subckt")
    return "\n".join(out) + "\n"


def main(source, target):
    try:
        text = Path(source).read_text()
        result = merge(text)
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    Path(target).write_text(result)
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: merge_fingers.py EXTRACTED MERGED", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(sys.argv[1], sys.argv[2]))
