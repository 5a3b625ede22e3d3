"""MOS array of two-finger units (S D S) with dummies, routing tracks and a guard ring."""

from dataclasses import dataclass, field

from ..magic import Drawing, LayoutError
from ..record import DUMMY
from .guard_ring import draw_ring

LAYERS = {
    "nmos": {"diff": "mvndiff", "gate": "mvnmos", "contact": "mvndc"},
    "pmos": {"diff": "mvpdiff", "gate": "mvpmos", "contact": "mvpdc"},
}

# GEOMETRY
CONTACT_GAP = 0.115     # diffusion contact edge to gate, above licon.11
GATE_EXT = 0.30         # gate poly past the diffusion before the gate bar
BAR = 0.41              # gate bar height, poly contact plus licon.8a margins
TRACK_PITCH = 0.70
TRACK_CLEAR = 0.80      # diffusion edge to the first track centre
PAD = 0.32              # met1 and met2 landing of a via1
VIA = 0.26              # via1 as Magic draws it, cut plus via.4a
EDGE_CLEAR = 0.80       # array edge to the first edge column
RING_CLEAR = 0.60       # routing to the inner edge of the guard ring


@dataclass
class Finger:
    x0: float
    x1: float
    code: str


@dataclass
class Row:
    pattern: str
    fingers: list = field(default_factory=list)
    strips: list = field(default_factory=list)      # (x0, x1, net)
    gates: list = field(default_factory=list)       # (x_centre, x0, x1, net, dummy)


def _row(record, pattern, strip_w, x_origin):
    pitch = record.l + strip_w
    row = Row(pattern)
    finger_codes = []
    for index, code in enumerate(pattern):
        finger_codes += [code] if code == DUMMY else [code, code]
    for k, code in enumerate(finger_codes):
        x0 = x_origin + k * pitch + strip_w
        row.fingers.append(Finger(x0, x0 + record.l, code))

    # strip nets: a unit is source, drain, source; dummies take the shared strip's net
    nets = [None] * (len(finger_codes) + 1)
    k = 0
    for index, code in enumerate(pattern):
        if code == DUMMY:
            k += 1
            continue
        device = record.devices[code]
        for position, net in ((k, device.source), (k + 1, device.drain), (k + 2, device.source)):
            if nets[position] not in (None, net):
                raise LayoutError(
                    f"{record.cell}: pattern {pattern!r} puts {nets[position]} and {net} on one strip")
            nets[position] = net
        k += 2
    nets[0] = nets[1]
    nets[-1] = nets[-2]
    for k, net in enumerate(nets):
        x0 = x_origin + k * pitch
        row.strips.append((x0, x0 + strip_w, net))

    k = 0
    for code in pattern:
        if code == DUMMY:
            finger = row.fingers[k]
            row.gates.append(((finger.x0 + finger.x1) / 2, finger.x0, finger.x1, record.off, True))
            k += 1
        else:
            first, second = row.fingers[k], row.fingers[k + 1]
            row.gates.append(((first.x1 + second.x0) / 2, first.x0, second.x1, record.devices[code].gate, False))
            k += 2
    return row


def _ordered(nets):
    seen = []
    for net in nets:
        if net not in seen:
            seen.append(net)
    return seen


def draw(record, rules):
    """Return the Drawing of an array record, or raise before anything is drawn."""
    layers = LAYERS[record.kind]
    contact = rules["licon.1"]
    strip_w = rules.snap(contact + 2 * CONTACT_GAP)
    if CONTACT_GAP < rules["licon.11"]:
        raise LayoutError("contact gap is under rule licon.11")
    w = record.finger_w
    pitch = record.l + strip_w

    rows = []
    for pattern in record.rows:
        fingers = sum(1 if code == DUMMY else 2 for code in pattern)
        width = fingers * pitch + strip_w
        rows.append(_row(record, pattern, strip_w, rules.snap(-width / 2)))

    # TRACK REGIONS
    # row 0 has its gates below and its strips above; row 1 is flipped over the shared strip tracks
    # each row has its own strip tracks, so that the drain columns of the two rows never cross
    gate_nets = []
    for row in rows:
        nets = [net for (_, _, _, net, dummy) in row.gates if not (dummy and net == record.ring)]
        gate_nets.append(_ordered(nets))
    strip_nets = [_ordered(net for (_, _, net) in row.strips) for row in rows]

    tracks = {}        # (region, net) -> y
    for k, net in enumerate(gate_nets[0]):
        tracks[("gate0", net)] = -(GATE_EXT + BAR + TRACK_CLEAR + k * TRACK_PITCH)
    for k, net in enumerate(strip_nets[0]):
        tracks[("strip0", net)] = w + TRACK_CLEAR + k * TRACK_PITCH
    flip = None
    if len(rows) == 2:
        top0 = w + TRACK_CLEAR + (len(strip_nets[0]) - 1) * TRACK_PITCH
        flip = top0 + TRACK_PITCH + (len(strip_nets[1]) - 1) * TRACK_PITCH + TRACK_CLEAR + w    # y -> flip - y
        for k, net in enumerate(strip_nets[1]):
            tracks[("strip1", net)] = flip - (w + TRACK_CLEAR + k * TRACK_PITCH)
        for k, net in enumerate(gate_nets[1]):
            tracks[("gate1", net)] = flip + GATE_EXT + BAR + TRACK_CLEAR + k * TRACK_PITCH

    def ymap(index, y):
        return y if index == 0 else flip - y

    drawing = Drawing(rules)

    def rect(index, layer, x0, y0, x1, y1):
        drawing.rect(layer, x0, ymap(index, y0), x1, ymap(index, y1))

    def landing(x, y):
        drawing.rect("metal1", x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
        drawing.rect("m2contact", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)

    def local(index, y):
        return y if index == 0 else flip - y

    # ROWS
    for index, row in enumerate(rows):
        gate_region = f"gate{index}"
        for finger in row.fingers:
            rect(index, layers["gate"], finger.x0, 0, finger.x1, w)
            rect(index, "poly", finger.x0, w, finger.x1, w + rules["poly.8"])
            rect(index, "poly", finger.x0, -GATE_EXT, finger.x1, 0)
        for x0, x1, net in row.strips:
            xc = (x0 + x1) / 2
            half = contact / 2
            rect(index, layers["diff"], x0, 0, x1, w)
            rect(index, layers["contact"], xc - half, 0.12, xc + half, w - 0.12)
            rect(index, "locali", xc - half, 0.04, xc + half, w - 0.04)
            rect(index, "viali", xc - half, 0.20, xc + half, w - 0.20)
            track = tracks[(f"strip{index}", net)]
            rect(index, "metal1", x0 + 0.055, 0.14, x1 - 0.055, local(index, track))
            landing(xc, track)
        for xc, x0, x1, net, dummy in row.gates:
            half = contact / 2
            top = -GATE_EXT - (BAR - contact) / 2
            rect(index, "poly", x0, -GATE_EXT - BAR, x1, -GATE_EXT)
            rect(index, "polycont", xc - half, top - contact, xc + half, top)
            rect(index, "locali", xc - 0.165, top - contact - 0.085, xc + 0.165, top + 0.085)
            if dummy and net == record.ring:
                continue
            rect(index, "viali", xc - half, top - contact, xc + half, top)
            track = local(index, tracks[(gate_region, net)])
            rect(index, "metal1", xc - 0.16, top + 0.06, xc + 0.16, track)
            landing(xc, tracks[(gate_region, net)])

    # EDGE COLUMNS
    # a net with tracks in more than one region is joined by a met1 column beside the rows
    left = min(row.strips[0][0] for row in rows)
    right = max(row.strips[-1][1] for row in rows)
    by_net = {}
    for (region, net), y in tracks.items():
        by_net.setdefault(net, []).append(y)
    columns = {}
    sides = [0, 0]
    for net, ys in by_net.items():
        if len(ys) < 2 or net == record.ring:
            continue
        side = len(columns) % 2
        step = EDGE_CLEAR + sides[side] * TRACK_PITCH
        sides[side] += 1
        x = left - step if side == 0 else right + step
        columns[net] = x
        drawing.rect("metal1", x - PAD / 2, min(ys) - PAD / 2, x + PAD / 2, max(ys) + PAD / 2)
        for y in ys:
            landing(x, y)

    span0 = left - EDGE_CLEAR - max(sides[0] - 1, 0) * TRACK_PITCH - PAD
    span1 = right + EDGE_CLEAR + max(sides[1] - 1, 0) * TRACK_PITCH + PAD
    for (region, net), y in tracks.items():
        if net != record.ring:
            drawing.rect("metal2", span0, y - PAD / 2, span1, y + PAD / 2)

    # GUARD RING
    x0, y0, x1, y1 = drawing.bbox()
    inner = (min(x0, span0) - RING_CLEAR, y0 - RING_CLEAR, max(x1, span1) + RING_CLEAR, y1 + RING_CLEAR)
    ring = draw_ring(drawing, rules, record.kind, *inner)

    # RING NET TRACKS AND DUMMY TIES
    for (region, net), y in tracks.items():
        if net == record.ring:
            drawing.rect("metal2", ring.mid_left - PAD / 2, y - PAD / 2, ring.mid_right + PAD / 2, y + PAD / 2)
            landing(ring.mid_left, y)
            landing(ring.mid_right, y)
    for index, row in enumerate(rows):
        for xc, x0, x1, net, dummy in row.gates:
            if not (dummy and net == record.ring):
                continue
            top = -GATE_EXT - (BAR - contact) / 2
            if xc < 0:
                rect(index, "locali", ring.inner[0] - 0.1, top - contact - 0.085, xc, top + 0.085)
            else:
                rect(index, "locali", xc, top - contact - 0.085, ring.inner[2] + 0.1, top + 0.085)

    # PINS
    for port in record.ports:
        if port == record.ring:
            drawing.label(port, "metal1", *ring.label_box)
            continue
        ys = [y for (region, net), y in tracks.items() if net == port]
        if not ys:
            raise LayoutError(f"{record.cell}: port {port} reaches no track")
        y = ys[0]
        drawing.label(port, "metal2", span0, y - PAD / 2, span0 + PAD, y + PAD / 2)
    return drawing
