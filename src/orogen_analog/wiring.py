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
        if line[:1] not in ("C", "c"):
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


# HAND ESTIMATE
# Magic's nominal extraction values for sky130A, wire over substrate: area in aF/um2, fringe and
# sidewall in aF/um (the sidewall value holds at 0.3 um and falls as 1/spacing)
AREA = {"metal1": 25.78, "metal2": 17.5}
FRINGE = {"metal1": 40.57, "metal2": 37.76}
SIDEWALL_M2 = (50.0, 0.3)
TRACK_SPACING = 0.38        # between the met2 tracks of an array
# zero-bias junction capacitance of the kit's g5v0d10v5 models (cjs in fF/um2, cjsws in fF/um)
JUNCTION = {"nmos": (0.847, 0.0864), "pmos": (0.779, 0.0996)}


def hand_wire(placement, plan, net):
    """fF of met2 tracks and stubs and the met1 trunk of a net, with a neighbour track on each side
    of every track inside an array; risers, edge columns and gate poly are left out."""
    width = placement.drawing.rules["via.1a"] + 2 * placement.drawing.rules["via.5a"]
    inside = sum(x1 - x0 for array in plan.arrays.values()
                 for port, tracks in array.drawing.tracks.items() if array.top(port) == net
                 for (_, x0, x1) in tracks)
    stubs, trunk = placement.wires[net]
    ground = (inside + stubs) * (width * AREA["metal2"] + 2 * FRINGE["metal2"])
    ground += trunk * (width * AREA["metal1"] + 2 * FRINGE["metal1"])
    sidewall = inside * 2 * SIDEWALL_M2[0] * SIDEWALL_M2[1] / TRACK_SPACING
    return (ground + sidewall) / 1000


def drawn_drains(plan, net, strip_w):
    """(kind, um2, um) of the drain strips on a net: one strip a unit, shared by its two fingers."""
    found = []
    for array in plan.arrays.values():
        cells = array.record
        if cells.kind not in JUNCTION:
            continue
        for device in cells.devices.values():
            if array.top(device.drain) == net:
                found.append((cells.kind, device.units * strip_w * device.finger_w,
                              device.units * 2 * (strip_w + device.finger_w)))
    return found


def extracted_drains(path, net):
    """(kind, um2, um) of every extracted device side on a net, from its ad/pd or as/ps."""
    found = []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not line.startswith("X") or len(fields) < 6:
            continue
        model = fields[5]
        kind = "nmos" if "nfet" in model else "pmos" if "pfet" in model else None
        if kind is None:
            continue
        values = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
        for node, area, perimeter in ((fields[1], "ad", "pd"), (fields[3], "as", "ps")):
            if base(node) != net:
                continue
            if area not in values or perimeter not in values:
                raise WiringError(f"{path}: {fields[0]} has no {area} or {perimeter}")
            found.append((kind, float(values[area]), float(values[perimeter])))
    return found


def junction(drains):
    return sum(JUNCTION[kind][0] * area + JUNCTION[kind][1] * perimeter for kind, area, perimeter in drains)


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
