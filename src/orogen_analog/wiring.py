import argparse
import math
import re
import sys
from collections import defaultdict
from pathlib import Path

SCALE = {"": 1e15, "f": 1.0, "a": 1e-3, "p": 1e3}       # to fF, by SPICE suffix
VALUE = re.compile(r"([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)([afp]?)$", re.IGNORECASE)


class WiringError(ValueError):
    pass


def femtofarads(text, where):
    match = VALUE.match(text)
    if not match:
        raise WiringError(f"{where}: {text!r} is not a capacitance")
    value = float(match.group(1)) * SCALE[match.group(2).lower()]
    if not math.isfinite(value) or value < 0:
        raise WiringError(f"{where}: {text!r} is not a capacitance")
    return value


def base(node):
    """Net of a node of an extracted netlist: signoff names the pieces of net a as a__SUFFIX."""
    return node.split("__")[0]


def capacitances(path):
    """Total wiring capacitance of each net and of each pair of nets, in fF, from the C lines."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise WiringError(f"no extracted netlist at {path}") from None
    total = defaultdict(float)
    between = defaultdict(float)
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise WiringError(f"{path}: no .subckt line, not an extracted netlist")
    for number, line in enumerate(lines, start=1):
        if not line[:1] in ("C", "c"):
            continue
        fields = line.split()
        where = f"{path}:{number}"
        if len(fields) < 4:
            raise WiringError(f"{where}: garbled capacitor line")
        first, second = base(fields[1]), base(fields[2])
        value = femtofarads(fields[3], where)
        total[first] += value
        if second != first:
            total[second] += value
        between[tuple(sorted((first, second)))] += value
    return dict(total), dict(between)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="orogen_analog.wiring")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("nets", nargs="+")
    args = parser.parse_args(argv)
    try:
        total, between = capacitances(args.netlist)
        missing = [net for net in args.nets if net not in total]
        if missing:
            raise WiringError(f"{args.netlist}: no capacitance on {', '.join(missing)}")
    except WiringError as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 1
    print("| net | wiring (fF) | largest couplings (fF) |")
    print("|---|---|---|")
    for net in args.nets:
        pairs = sorted(((value, pair) for pair, value in between.items() if net in pair and value >= 0.5), reverse=True)
        named = ", ".join(f"{pair[0] if pair[1] == net else pair[1]} {value:.2f}" for value, pair in pairs[:5])
        print(f"| {net} | {total[net]:.2f} | {named} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
