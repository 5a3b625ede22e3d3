import sys

import klayout.db as db

TAP = (65, 44)
DIFF = (65, 20)
POLY = (66, 20)
LI1 = (67, 20)
MET1 = (68, 20)
IMPLANTS = [(93, 44), (94, 20)]     # nsdm, psdm
SLOT = 0.4          # width of the cut across one side of the ring, um
TIE_BAND = 0.3      # band inside the ring that only the dummy ties cross, um
GAP = 10.0          # between placed arrays, clear of the n-well spacing, um


def _open(source):
    layout = db.Layout()
    layout.read(str(source))
    layout.top_cell().flatten(True)
    return layout


def _region(layout, layer):
    return db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*layer)))


def _replace(layout, layer, region):
    shapes = layout.top_cell().shapes(layout.layer(*layer))
    shapes.clear()
    shapes.insert(region)


def _ring(layout):
    """The merged tap polygon that has a hole, and its hole."""
    for polygon in _region(layout, TAP).merged().each():
        if polygon.holes():
            return polygon, db.Polygon(list(polygon.each_point_hole(0)))
    raise ValueError("no closed tap ring in the layout")


# COPIES WITH ONE FAULT EACH

def without_ring(source, target):
    layout = _open(source)
    _replace(layout, TAP, db.Region())
    layout.write(str(target))


def without_dummy_ties(source, target):
    # The li1 ties are cut where they leave the ring, which leaves every dummy gate floating.
    layout = _open(source)
    _, hole = _ring(layout)
    inside = db.Region(hole)
    band = inside - inside.sized(-round(TIE_BAND / layout.dbu))
    _replace(layout, LI1, _region(layout, LI1) - band)
    layout.write(str(target))


def without_dummy_fingers(source, target):
    # The poly of the first and last gate of every diffusion island goes, so each row ends in bare diffusion.
    layout = _open(source)
    poly, diff = _region(layout, POLY), _region(layout, DIFF)
    gates = poly & diff
    ends = db.Region()
    for island in diff.merged().each():
        row = sorted(gates.interacting(db.Region(island)).each(), key=lambda gate: gate.bbox().center().x)
        ends.insert(row[0])
        ends.insert(row[-1])
    _replace(layout, POLY, poly.merged() - poly.merged().interacting(ends))
    layout.write(str(target))


def with_ring_gap(source, target):
    layout = _open(source)
    ring, hole = _ring(layout)
    outer, inner = ring.bbox(), hole.bbox()
    half = round(SLOT / 2 / layout.dbu)
    middle = inner.center().y
    slot = db.Box(outer.left - half, middle - half, inner.left + half, middle + half)
    _replace(layout, TAP, _region(layout, TAP) - db.Region(slot))
    layout.write(str(target))


def with_ring_implant_swapped(source, target):
    # nsdm and psdm trade places over the ring only, so the devices keep their own implant
    layout = _open(source)
    ring = _region(layout, TAP)
    first, second = (_region(layout, implant) for implant in IMPLANTS)
    over_first, over_second = first.interacting(ring), second.interacting(ring)
    _replace(layout, IMPLANTS[0], first - over_first + over_second)
    _replace(layout, IMPLANTS[1], second - over_second + over_first)
    layout.write(str(target))


# ARRAYS PLACED AS SUBCELLS

def placed(sources, target, rotate=False):
    """A top cell that places each source's top cell in a column, every second one turned by 90 degrees."""
    layout = db.Layout()
    top = layout.create_cell("placed")
    y = 0
    for index, source in enumerate(sources):
        part = db.Layout()
        part.read(str(source))
        cell = layout.create_cell(part.top_cell().name)
        cell.copy_tree(part.top_cell())
        turn = db.Trans(db.Trans.R90 if rotate and index % 2 else db.Trans.R0, 0, 0)
        box = cell.bbox().transformed(turn)
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(0, y - box.bottom) * turn))
        y += box.height() + round(GAP / layout.dbu)
    layout.write(str(target))


# FILES THAT ARE NOT A MOS LAYOUT

def without_gates(target):
    layout = db.Layout()
    top = layout.create_cell("no_gates")
    top.shapes(layout.layer(*MET1)).insert(db.Box(0, 0, 1000, 1000))
    layout.write(str(target))


def without_cells(target):
    db.Layout().write(str(target))


FAULTS = {
    "no_ring": without_ring,
    "no_dummy_ties": without_dummy_ties,
    "no_dummy_fingers": without_dummy_fingers,
    "ring_gap": with_ring_gap,
    "ring_implant_swapped": with_ring_implant_swapped,
}

if __name__ == "__main__":
    if len(sys.argv) != 4 or sys.argv[1] not in FAULTS:
        sys.exit(f"usage: layout_copies.py {{{','.join(FAULTS)}}} SOURCE.gds TARGET.gds")
    FAULTS[sys.argv[1]](sys.argv[2], sys.argv[3])
