"""Merge the parallel fingers of an extracted netlist into one instance each, with m.

Magic extracts one MOSFET per finger. Fingers with the same model, gate, bulk, drain-source pair
(either orientation) and sizes become one instance with one finger's w and ng and m the finger
count, since the kit's PSP card puts the outer fringe per instance and ng equal to the count is
another circuit. The junctions (as ad ps pd) take the fingers' mean, so that m times them is the
drawn total; every other line is kept, and a line that cannot be read stops the script.

    python3 layout/merge_fingers.py build/magic/apura_core.spice build/extracted/apura_core_merged.spice
"""

import argparse
import re
import sys
from pathlib import Path

MOSFETS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
# kit devices that are kept as they are
OTHERS = {"cap_cmim", "cap_rfcmim", "rsil", "rhigh", "rppd"}
JUNCTIONS = ("as", "ad", "ps", "pd")
# each junction parameter and its partner across the channel
SWAPPED = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}
REQUIRED = ("w", "l") + JUNCTIONS
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?$", re.I)


class NetlistError(ValueError):
    pass


def value(text, where):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"{where}: cannot read the number '{text}'")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def spice(number, unit):
    """A number written with the SPICE suffix of unit (for example 'p' or 'u')."""
    return f"{number / SCALE[unit]:.9g}{unit}"


def mosfet(words, where):
    """Nets, model and parameters of a MOSFET line (name d g s b model key=value ...)."""
    if len(words) < 7 or any("=" in w for w in words[:6]):
        raise NetlistError(f"{where}: a MOSFET needs four nets, its model and parameters")
    parameters = {}
    for word in words[6:]:
        key, sign, text = word.partition("=")
        key = key.lower()
        if not sign or not key or not text:
            raise NetlistError(f"{where}: cannot read the parameter '{word}'")
        if key in parameters:
            raise NetlistError(f"{where}: parameter {key} given twice")
        parameters[key] = text
    if "m" in parameters:
        raise NetlistError(f"{where}: the device already has an m")
    missing = [key for key in REQUIRED if key not in parameters]
    if missing:
        raise NetlistError(f"{where}: no {' '.join(missing)}")
    numbers = {key: value(text, f"{where}, {key}") for key, text in parameters.items()}
    return words[1:5], words[5].lower(), parameters, numbers


def group_key(nets, model, numbers):
    """Fingers that share this key are parallel: one device of m fingers."""
    drain, gate, source, bulk = nets
    # every parameter but the junctions must agree, to nine digits
    sizes = tuple(sorted((k, float(f"{v:.9g}")) for k, v in numbers.items() if k not in JUNCTIONS))
    return model, gate, bulk, tuple(sorted((drain, source))), sizes


def merge(text):
    """Merged netlist text, MOSFETs read and MOSFET instances written."""
    out, groups = [], {}
    inside = False
    read = 0
    for number, line in enumerate(text.splitlines(), start=1):
        where = f"line {number}"
        words = line.split()
        if not words or words[0].startswith("*"):
            out.append(line)
            continue
        first = words[0].lower()
        if first in (".subckt", ".ends", ".end"):
            if inside != (first == ".ends"):
                raise NetlistError(f"{where}: '{words[0]}' {'inside' if inside else 'outside'} a subcircuit")
            inside = first == ".subckt"
            # fingers merge within one subcircuit only
            groups = {}
            out.append(line)
            continue
        if first.startswith("+"):
            raise NetlistError(f"{where}: continuation lines are not read")
        if first[0] in "cr":
            if len(words) != 4 or "=" in line:
                raise NetlistError(f"{where}: expected 'NAME NET NET VALUE', got '{line}'")
            value(words[3], where)
            out.append(line)
            continue
        if first[0] != "x":
            raise NetlistError(f"{where}: cannot read '{line}'")
        names = [w for w in words[1:] if "=" not in w]
        if len(names) < 2:
            raise NetlistError(f"{where}: no nets and model in '{line}'")
        if names[-1].lower() in OTHERS:
            out.append(line)
            continue
        if names[-1].lower() not in MOSFETS:
            raise NetlistError(f"{where}: unknown device '{names[-1]}'")
        nets, model, parameters, numbers = mosfet(words, where)
        read += 1
        key = group_key(nets, model, numbers)
        if key not in groups:
            groups[key] = {"name": words[0], "nets": nets, "model": words[5], "parameters": parameters,
                           "junctions": {k: [] for k in JUNCTIONS}, "line": line}
            # the merged instance stands where its first finger stood
            out.append(groups[key])
        group = groups[key]
        # a finger drawn the other way round brings its drain side as its source side
        flipped = nets[0] != group["nets"][0]
        for k in JUNCTIONS:
            group["junctions"][k].append(numbers[SWAPPED[k] if flipped else k])
    if inside:
        raise NetlistError("the netlist ends inside a subcircuit")
    merged = [line if isinstance(line, str) else instance(line) for line in out]
    written = sum(1 for line in out if not isinstance(line, str))
    return "\n".join(merged) + "\n", read, written


def instance(group):
    """The merged line of a group of fingers: one finger's sizes, mean junctions, m the count."""
    count = len(group["junctions"]["as"])
    if count == 1:
        return group["line"]
    words = [group["name"], *group["nets"], group["model"]]
    for key, text in group["parameters"].items():
        if key in JUNCTIONS:
            mean = sum(group["junctions"][key]) / count
            text = spice(mean, "p" if key in ("as", "ad") else "u")
        words.append(f"{key}={text}")
    words.append(f"m={count}")
    return " ".join(words)


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("source", type=Path, help="netlist written by signoff extract")
    parser.add_argument("target", type=Path, help="merged netlist to write")
    args = parser.parse_args()
    try:
        text, read, written = merge(args.source.read_text())
    except (NetlistError, OSError) as error:
        sys.exit(f"merge_fingers: {args.source}: {error}")
    args.target.parent.mkdir(parents=True, exist_ok=True)
    header = f"* {args.source.name} with its parallel fingers merged by layout/merge_fingers.py\n"
    args.target.write_text(header + text)
    print(f"{args.target}: {read} MOSFETs in {written} instances")


if __name__ == "__main__":
    main()
