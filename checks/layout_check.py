import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
}

# CONDUCTORS AND THEIR CUTS
# Diffusion conducts only outside the gates, so that no source reaches its drain.
CONDUCTORS = ["poly", "source_drain", "tap", "licon", "li1", "mcon", "met1", "via", "met2", "via2", "met3"]
CONNECTIONS = [
    ("poly", "licon"), ("source_drain", "licon"), ("tap", "licon"), ("licon", "li1"),
    ("li1", "mcon"), ("mcon", "met1"), ("met1", "via"), ("via", "met2"), ("met2", "via2"), ("via2", "met3"),
]

GDS_HEADER = b"\x00\x06\x00\x02"      # HEADER record that opens every GDSII stream
RING_TAP = {"nmos": "p+", "pmos": "n+"}


class CheckError(Exception):
    pass


@dataclass
class Gate:
    polygon: db.Polygon
    kind: str       # nmos, pmos or None


@dataclass
class Result:
    cell: str
    gates: dict = field(default_factory=lambda: {"nmos": 0, "pmos": 0})
    rings: dict = field(default_factory=lambda: {"p+": 0, "n+": 0})
    rows: int = 0
    ended: int = 0      # rows with a dummy at both ends
    misses: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.misses

    def summary(self):
        verdict = "pass" if self.passed else f"FAIL ({len(self.misses)} misses)"
        return (
            f"{self.cell}: {self.gates['nmos']} nmos and {self.gates['pmos']} pmos gates, "
            f"{self.rings['p+']} p+ and {self.rings['n+']} n+ closed rings, "
            f"{plural(self.rows, 'row')}, {self.ended} with a dummy at both ends: {verdict}")


def plural(count, noun):
    return f"{count} {noun}" if count == 1 else f"{count} {noun}s"


def micron(value):
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def inner_point(polygon):
    """A point inside the polygon: the vertex mean of one convex piece."""
    piece = polygon.decompose_convex()[0]
    points = list(piece.each_point())
    x = sum(point.x for point in points) // len(points)
    y = sum(point.y for point in points) // len(points)
    return db.Point(x, y)


def contains(outer, inner):
    return (db.Region(inner) - db.Region(outer)).is_empty()


def overlaps(first, second):
    return not (db.Region(first) & db.Region(second)).is_empty()


# LOADING

def load(path):
    """The layout of one GDS file with its single top cell flattened."""
    path = Path(path)
    if not path.is_file():
        raise CheckError("no such file")
    with path.open("rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise CheckError("not a GDS file")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"unreadable GDS ({error})") from error
    tops = layout.top_cells()
    if not tops:
        raise CheckError("no top cell")
    if len(tops) > 1:
        names = ", ".join(cell.name for cell in tops)
        raise CheckError(f"{len(tops)} top cells ({names}), expected one")

    tops[0].flatten(True)
    return layout


def region(layout, name):
    top = layout.top_cell()
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


# GATES, RINGS AND ROWS

def find_gates(layout):
    poly = region(layout, "poly")
    diff = region(layout, "diff")
    nwell = region(layout, "nwell")
    nsdm = region(layout, "nsdm")
    psdm = region(layout, "psdm")

    gates = []
    for polygon in (poly & diff).merged().each():
        gate = db.Region(polygon)
        kind = None
        if not gate.inside(nsdm).is_empty() and gate.overlapping(nwell).is_empty():
            kind = "nmos"
        elif not gate.inside(psdm).is_empty() and not gate.inside(nwell).is_empty():
            kind = "pmos"
        gates.append(Gate(polygon, kind))
    return gates


def ring_taps(layout):
    """Merged tap of each ring type: p+ outside the n-well and n+ inside it."""
    tap = region(layout, "tap")
    nwell = region(layout, "nwell")
    return {
        "p+": (tap & region(layout, "psdm") - nwell).merged(),
        "n+": (tap & region(layout, "nsdm") & nwell).merged(),
    }


def closed_rings(taps):
    """(tap polygon, hole) for every hole of a merged tap region."""
    rings = []
    for polygon in taps.merged().each():
        for index in range(polygon.holes()):
            rings.append((polygon, db.Polygon(list(polygon.each_point_hole(index)))))
    return rings


def enclosing(rings, gate):
    """The innermost ring whose hole holds the gate, or None."""
    around = [(hole.area(), polygon) for polygon, hole in rings if contains(hole, gate.polygon)]
    return min(around, key=lambda pair: pair[0])[1] if around else None


def find_rows(layout, gates):
    """Gates grouped by the diffusion island that they cut."""
    rows = []
    for island in region(layout, "diff").merged().each():
        members = [gate for gate in gates if overlaps(island, gate.polygon)]
        if members:
            rows.append((island, members))
    return rows


def row_axis(gates):
    """0 if the gates stand side by side along x, 1 along y, None for any other placement."""
    boxes = [gate.polygon.bbox() for gate in gates]
    for axis in (0, 1):
        along = sorted((box.left, box.right) if axis == 0 else (box.bottom, box.top) for box in boxes)
        across = [(box.bottom, box.top) if axis == 0 else (box.left, box.right) for box in boxes]
        apart = all(first[1] <= second[0] for first, second in zip(along, along[1:]))
        level = max(low for low, _ in across) < min(high for _, high in across)
        if apart and level:
            return axis
    return None


# CONNECTIVITY

def connect(layout):
    top = layout.top_cell()
    netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {}
    for name in LAYERS:
        if name not in ("nwell", "nsdm", "psdm"):
            layers[name] = netlist.make_layer(layout.layer(*LAYERS[name]), name)
    layers["source_drain"] = layers["diff"] - layers["poly"]
    netlist.register(layers["source_drain"], "source_drain")

    for name in CONDUCTORS:
        netlist.connect(layers[name])
    for first, second in CONNECTIONS:
        netlist.connect(layers[first], layers[second])
    netlist.extract_netlist()
    return netlist, layers


def same_net(netlist, layers, first, second):
    """True if the shapes at the two (layer, polygon) probes share one net."""
    nets = [netlist.probe_net(layers[name], inner_point(polygon)) for name, polygon in (first, second)]
    return None not in nets and nets[0].cluster_id == nets[1].cluster_id


# CHECK

def check_layout(layout):
    cell = layout.top_cell().name
    dbu = layout.dbu
    result = Result(cell)

    def where(polygon):
        centre = polygon.bbox().center()
        return f"({micron(centre.x * dbu)}, {micron(centre.y * dbu)})"

    gates = find_gates(layout)
    if not gates:
        raise CheckError(f"cell {cell} has no MOS gate (poly over diff)")

    # GATE TYPES
    for gate in gates:
        if gate.kind is None:
            result.misses.append(
                f"{cell}: gate at {where(gate.polygon)} is neither nmos (nsdm, outside nwell) "
                f"nor pmos (psdm, inside nwell)")
        else:
            result.gates[gate.kind] += 1

    # RINGS
    typed = {tap: closed_rings(taps) for tap, taps in ring_taps(layout).items()}
    used = {"p+": set(), "n+": set()}
    for gate in gates:
        if gate.kind is None:
            continue
        tap = RING_TAP[gate.kind]
        ring = enclosing(typed[tap], gate)
        if ring is None:
            result.misses.append(
                f"{cell}: no closed {tap} tap ring around {gate.kind} gate at {where(gate.polygon)}")
        else:
            used[tap].add(ring)
    result.rings = {tap: len(rings) for tap, rings in used.items()}

    # DUMMIES AT THE ROW ENDS
    rings = closed_rings(region(layout, "tap"))
    netlist, layers = connect(layout)
    rows = find_rows(layout, gates)
    result.rows = len(rows)
    for island, members in rows:
        centre = island.bbox().center()
        axis = row_axis(members)
        if axis is None:
            result.misses.append(
                f"{cell}: row at {where(island)} cannot be ordered, its gates are not side by side along x or y")
            continue
        label = f"row at y = {micron(centre.y * dbu)}" if axis == 0 else f"row at x = {micron(centre.x * dbu)}"
        members.sort(key=lambda gate: (gate.polygon.bbox().center().x, gate.polygon.bbox().center().y)[axis])
        ends = [members[0]] if len(members) == 1 else [members[0], members[-1]]
        ended = True
        for gate in ends:
            ring = enclosing(rings, gate)
            if ring is None:
                result.misses.append(
                    f"{cell}: {label} cannot be checked for dummies, "
                    f"no tap ring encloses its end gate at {where(gate.polygon)}")
                ended = False
            elif not same_net(netlist, layers, ("poly", gate.polygon), ("tap", ring)):
                result.misses.append(
                    f"{cell}: {label} ends in a gate at {where(gate.polygon)} that is not a dummy tied to the ring")
                ended = False
        result.ended += ended
    return result


def check_file(path):
    return check_layout(load(path))


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(description="Guard rings and row-end dummies of MOS layouts in GDS.")
    parser.add_argument("gds", nargs="+", type=Path)
    arguments = parser.parse_args(argv)

    status = 0
    for path in arguments.gds:
        try:
            result = check_file(path)
        except CheckError as error:
            print(f"layout_check: {path}: {error}", file=sys.stderr)
            status = 2
            continue
        except Exception as error:
            print(f"layout_check: {path}: check failed with {type(error).__name__}: {error}", file=sys.stderr)
            status = 2
            continue
        print(result.summary())
        for miss in result.misses:
            print(miss)
        if not result.passed:
            status = max(status, 1)
    return status


if __name__ == "__main__":
    sys.exit(main())
