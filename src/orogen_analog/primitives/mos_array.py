from dataclasses import dataclass, field

from ..magic import Drawing, LayoutError, check_margins
from ..pdk import MOS
from ..record import DUMMY
from .guard_ring import draw_ring, draw_strip

LAYERS = {
    "nmos": {"diff": "mvndiff", "gate": "mvnmos", "contact": "mvndc"},
    "pmos": {"diff": "mvpdiff", "gate": "mvpmos", "contact": "mvpdc"},
    "nmos_1v8": {"diff": "ndiff", "gate": "nmos", "contact": "ndc"},
    "pmos_1v8": {"diff": "pdiff", "gate": "pmos", "contact": "pdc"},
}

# DRAWN MARGINS, EACH ABOVE ITS RULE
CONTACT_GAP = 0.115     # diffusion contact to gate (licon.11)
CONTACT_END = 0.12      # diffusion end to contact (licon.5c)
MCON_END = 0.20         # diffusion end to mcon
GATE_EXT = 0.30         # gate poly past the diffusion before the gate bar (poly.4)
BAR = 0.41              # gate bar height (licon.1 and licon.8a)
TRACK_PITCH = 0.70
TRACK_CLEAR = 0.80      # diffusion edge to the first track centre
EDGE_CLEAR = 0.80       # array edge to the first edge column
RING_CLEAR = 0.60       # routing to the inner edge of the guard ring (difftap.15b)
CENTROID_TOLERANCE = 0.01
STRIP_CLEAR = 0.30      # gate bar to a tap strip between rows


@dataclass(frozen=True)
class Dims:
    contact: float
    strip: float
    li_end: float
    met1_end: float
    met1_half: float
    pad_half: float
    gate_top: float
    via: float
    pad: float
    bar_half: float


def _dims(rules, kind):
    contact = rules["licon.1"]
    bar_half = contact / 2 + rules["licon.8"]
    checks = [
        (CONTACT_GAP, "licon.11"), (CONTACT_END, "licon.5c"), (GATE_EXT, "poly.4"),
        (GATE_EXT + (BAR - contact) / 2, "licon.14"), ((BAR - contact) / 2, "licon.8a"),
        (RING_CLEAR, MOS[kind].ring_space), (contact + 2 * CONTACT_GAP, "poly.2"), (contact + 2 * CONTACT_GAP, "poly.7"), (TRACK_PITCH - rules["via.1a"] - 2 * rules["via.5a"], "met2.2"),
        (contact + 2 * CONTACT_GAP - (2 * bar_half - rules["poly.1a"]) / 2, "poly.2"),
    ]
    check_margins(rules, checks)
    return Dims(
        contact=contact,
        strip=rules.snap(contact + 2 * CONTACT_GAP),
        li_end=CONTACT_END - rules["li.5"],
        met1_end=MCON_END - rules["met1.5"],
        met1_half=contact / 2 + rules["met1.5"],
        pad_half=contact / 2 + rules["li.5"],
        gate_top=-GATE_EXT - (BAR - contact) / 2,       # top of the poly contact in the gate bar
        via=rules["via.1a"] + 2 * rules["via.4a"],      # via1 as Magic draws it
        pad=rules["via.1a"] + 2 * rules["via.5a"],      # met1 and met2 landing of a via1
        bar_half=bar_half,
    )


@dataclass
class Row:
    fingers: list = field(default_factory=list)     # (x0, x1)
    strips: list = field(default_factory=list)      # (x0, x1, net)
    gates: list = field(default_factory=list)       # (x_centre, x0, x1, net, None or "end" or "inner")
    units: list = field(default_factory=list)       # (device code, x0, x1)


def _row(record, pattern, length, strip_w, snap):
    """Lay the pattern out centred on x = 0: a unit is source, drain, source; a dummy is one finger."""
    pitch = length + strip_w
    count = sum(1 if code == DUMMY else 2 for code in pattern)
    origin = snap(-(count * pitch + strip_w) / 2)
    row = Row()
    nets = [None] * (count + 1)
    inner = []
    k = 0
    for index, code in enumerate(pattern):
        first = origin + k * pitch + strip_w
        if code == DUMMY:
            end = index in (0, len(pattern) - 1)
            row.fingers.append((first, first + length))
            row.gates.append((first + length / 2, first, first + length, record.off, "end" if end else "inner"))
            if not end:
                inner.append(k)
            k += 1
            continue
        device = record.devices[code]
        second = first + pitch
        row.fingers += [(first, first + length), (second, second + length)]
        row.gates.append(((first + length + second) / 2, first, second + length, device.gate, None))
        row.units.append((code, first, second + length))
        for position, net in ((k, device.source), (k + 1, device.drain), (k + 2, device.source)):
            if nets[position] not in (None, net):
                raise LayoutError(
                    f"{record.cell}: pattern {pattern!r} puts {nets[position]} and {net} on one strip")
            nets[position] = net
        k += 2

    # an inner dummy only parts two strips of different nets
    for k in inner:
        if nets[k] == nets[k + 1]:
            raise LayoutError(
                f"{record.cell}: pattern {pattern!r} has an inner dummy between two strips of {nets[k]}")

    # the outer strip of each end dummy takes the net of the strip that it shares
    nets[0], nets[-1] = nets[1], nets[-2]
    for k, net in enumerate(nets):
        x0 = origin + k * pitch
        row.strips.append((x0, x0 + strip_w, net))
    return row


def _align(rows, aligns):
    """Move a row that is aligned left or right to that end of the longest row."""
    left = min(row.strips[0][0] for row in rows)
    right = max(row.strips[-1][1] for row in rows)
    for row, align in zip(rows, aligns):
        if align == "centre":
            continue
        shift = left - row.strips[0][0] if align == "left" else right - row.strips[-1][1]
        row.fingers = [(x0 + shift, x1 + shift) for x0, x1 in row.fingers]
        row.strips = [(x0 + shift, x1 + shift, net) for x0, x1, net in row.strips]
        row.units = [(code, x0 + shift, x1 + shift) for code, x0, x1 in row.units]
        row.gates = [(xc + shift, x0 + shift, x1 + shift, net, dummy) for xc, x0, x1, net, dummy in row.gates]


def _check_centroid(record, rows, widths, ymap):
    """Refuse a device of record.centroid whose units are not centred on the box of all their units."""
    if not record.centroid:
        return
    places = {code: [] for code in record.centroid}
    box = []
    for index, row in enumerate(rows):
        y0, y1 = sorted((ymap(index, 0.0), ymap(index, widths[index])))
        for code, x0, x1 in row.units:
            if code in places:
                places[code].append(((x0 + x1) / 2, (y0 + y1) / 2))
                box.append((x0, y0, x1, y1))
    centre = ((min(b[0] for b in box) + max(b[2] for b in box)) / 2,
              (min(b[1] for b in box) + max(b[3] for b in box)) / 2)
    for code, points in places.items():
        x = sum(p[0] for p in points) / len(points)
        y = sum(p[1] for p in points) / len(points)
        if abs(x - centre[0]) > CENTROID_TOLERANCE or abs(y - centre[1]) > CENTROID_TOLERANCE:
            raise LayoutError(
                f"{record.cell}: the units of {record.devices[code].name} are centred {x - centre[0]:.3f} um across "
                f"and {y - centre[1]:.3f} um up from the centre of the common centroid")


def _ordered(nets):
    return list(dict.fromkeys(nets))


def _strip_tracks(record, row):
    """Strip nets in track order, with the source tracks between the two halves of the drains.

    Drains of a differential pair (a and b) then never run side by side along the array.
    """
    nets = _ordered(net for (_, _, net) in row.strips)
    sources = {device.source for device in record.devices.values()}
    drains = [net for net in nets if net not in sources]
    half = (len(drains) + 1) // 2
    return drains[:half] + [net for net in nets if net in sources] + drains[half:]


def draw(record, rules):
    layers = LAYERS[record.kind]
    dims = _dims(rules, record.kind)
    contact, strip_w, pad, via = dims.contact, dims.strip, dims.pad, dims.via
    widths = [row.finger_w for row in record.rows]
    rows = [_row(record, row.pattern, row.l, strip_w, rules.snap) for row in record.rows]
    _align(rows, [row.align for row in record.rows])

    # TRACK REGIONS
    # Rows alternate: an even row has its gates below and its strips above, an odd row is its mirror
    # image, so each region between two rows holds the strip tracks or the gate tracks of both. A row's
    # own tracks lie nearest to it, so that the columns of the two rows never cross, and each row's
    # tracks are counted from its own diffusion, because the rows may differ in finger width.
    gate_nets = []
    for row in rows:
        nets = [net for (_, _, _, net, dummy) in row.gates if not (dummy == "end" and net == record.ring)]
        gate_nets.append(_ordered(nets))
    strip_nets = [_strip_tracks(record, row) for row in rows]
    gate_clear = GATE_EXT + BAR + TRACK_CLEAR
    local_tracks = {}  # (region, net) -> (row, y from the row's diffusion edge)
    for index in range(len(rows)):
        gates = {(f"gate{index}", net): (index, -(gate_clear + k * TRACK_PITCH)) for k, net in enumerate(gate_nets[index])}
        strips = {(f"strip{index}", net): (index, widths[index] + TRACK_CLEAR + k * TRACK_PITCH)
                  for k, net in enumerate(strip_nets[index])}
        # from the bottom of the array up
        for part in ((gates, strips) if index % 2 == 0 else (strips, gates)):
            local_tracks.update(part)

    # gaps between the diffusions of neighbouring rows; rows of a common centroid are spaced alike
    gaps = []
    for index in range(len(rows) - 1):
        if index % 2 == 0:
            count = len(strip_nets[index]) + len(strip_nets[index + 1])
            gaps.append(2 * TRACK_CLEAR + (count - 1) * TRACK_PITCH)
        else:
            count = max(len(gate_nets[index]) + len(gate_nets[index + 1]), 1)
            gaps.append(2 * gate_clear + (count - 1) * TRACK_PITCH)
    matched = [any(code in row.pattern for code in record.centroid) for row in record.rows]
    inside = [index for index in range(len(gaps)) if matched[index] and matched[index + 1]]
    if inside:
        widest = max(gaps[index] for index in inside)
        for index in inside:
            gaps[index] = widest

    bases = [0.0]      # diffusion bottom of an even row, diffusion top of an odd one
    for index, gap in enumerate(gaps):
        if index % 2 == 0:
            bases.append(bases[-1] + widths[index] + gap + widths[index + 1])
        else:
            bases.append(bases[-1] + gap)

    def ymap(index, y):
        return bases[index] + (y if index % 2 == 0 else -y)

    def local(index, y):
        return y - bases[index] if index % 2 == 0 else bases[index] - y

    tracks = {key: ymap(index, y) for key, (index, y) in local_tracks.items()}
    _check_centroid(record, rows, widths, ymap)

    drawing = Drawing(rules)

    def rect(index, layer, x0, y0, x1, y1):
        drawing.rect(layer, x0, ymap(index, y0), x1, ymap(index, y1))

    reach = {}         # y -> x of every landing on that track

    def landing(x, y):
        drawing.rect("metal1", x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)
        drawing.rect("m2contact", x - via / 2, y - via / 2, x + via / 2, y + via / 2)
        reach.setdefault(y, []).append(x)

    # ROWS
    for index, row in enumerate(rows):
        gate_region = f"gate{index}"
        w = widths[index]
        for x0, x1 in row.fingers:
            rect(index, layers["gate"], x0, 0, x1, w)
            rect(index, "poly", x0, w, x1, w + rules["poly.8"])
            rect(index, "poly", x0, -GATE_EXT, x1, 0)
        for x0, x1, net in row.strips:
            xc = (x0 + x1) / 2
            half = contact / 2
            rect(index, layers["diff"], x0, 0, x1, w)
            rect(index, layers["contact"], xc - half, CONTACT_END, xc + half, w - CONTACT_END)
            rect(index, "locali", xc - half, dims.li_end, xc + half, w - dims.li_end)
            # on a finger narrower than two mcon ends and a contact, the mcon keeps its full height
            rect(index, "viali", xc - half, MCON_END, xc + half, max(w - MCON_END, MCON_END + contact))
            track = tracks[(f"strip{index}", net)]
            rect(index, "metal1", xc - dims.met1_half, dims.met1_end, xc + dims.met1_half, local(index, track))
            landing(xc, track)
        for xc, x0, x1, net, dummy in row.gates:
            half = contact / 2
            top = dims.gate_top
            # a dummy gate shorter than its poly contact gets a bar wide enough to enclose the contact
            rect(index, "poly", min(x0, xc - dims.bar_half), -GATE_EXT - BAR, max(x1, xc + dims.bar_half), -GATE_EXT)
            rect(index, "polycont", xc - half, top - contact, xc + half, top)
            rect(index, "locali", xc - dims.pad_half, top - contact - rules["li.5"], xc + dims.pad_half, top + rules["li.5"])
            if dummy == "end" and net == record.ring:
                continue
            rect(index, "viali", xc - half, top - contact, xc + half, top)
            track = local(index, tracks[(gate_region, net)])
            rect(index, "metal1", xc - pad / 2, top + rules["met1.5"], xc + pad / 2, track)
            landing(xc, tracks[(gate_region, net)])

    # EDGE COLUMNS
    # a net with tracks in more than one region is joined by a met1 column beside the rows
    left = min(row.strips[0][0] for row in rows)
    right = max(row.strips[-1][1] for row in rows)
    by_net = {}
    for (region, net), y in tracks.items():
        by_net.setdefault(net, []).append(y)
    sides = [0, 0]
    for net, ys in by_net.items():
        if len(ys) < 2 or net == record.ring:
            continue
        leaves = record.exits.get(net, "both")
        side = {"left": 0, "right": 1}.get(leaves, sum(sides) % 2)
        step = EDGE_CLEAR + sides[side] * TRACK_PITCH
        sides[side] += 1
        x = left - step if side == 0 else right + step
        drawing.rect("metal1", x - pad / 2, min(ys) - pad / 2, x + pad / 2, max(ys) + pad / 2)
        for y in ys:
            landing(x, y)

    span0 = left - EDGE_CLEAR - max(sides[0] - 1, 0) * TRACK_PITCH - pad
    span1 = right + EDGE_CLEAR + max(sides[1] - 1, 0) * TRACK_PITCH + pad
    # a track runs over its own landings and on to the side where its port leaves the array
    ends = {}          # (region, net) -> (x0, x1)
    for (region, net), y in tracks.items():
        if net == record.ring:
            continue
        leaves = record.exits.get(net, "none")
        x0 = span0 if leaves in ("left", "both") else min(reach[y]) - pad / 2
        x1 = span1 if leaves in ("right", "both") else max(reach[y]) + pad / 2
        ends[(region, net)] = (x0, x1)
        drawing.rect("metal2", x0, y - pad / 2, x1, y + pad / 2)

    # GUARD RING
    x0, y0, x1, y1 = drawing.bbox()
    inner = (min(x0, span0) - RING_CLEAR, y0 - RING_CLEAR, max(x1, span1) + RING_CLEAR, y1 + RING_CLEAR)
    ring = draw_ring(drawing, rules, record.kind, *inner)

    # TAP STRIPS
    # A middle row lies further from the ring than rule LU.2 allows, so a tap strip joined to the ring
    # runs across the middle of every gate region between two rows, clear of the gate bars.
    for index in range(1, len(rows) - 1, 2):
        if gaps[index] < 2 * (GATE_EXT + BAR + STRIP_CLEAR) + dims.pad:
            raise LayoutError(f"{record.cell}: the gate region above row {index} has no room for a tap strip")
        draw_strip(drawing, rules, record.kind, ring, (bases[index] + bases[index + 1]) / 2)

    # RING NET TRACKS AND DUMMY TIES
    for (region, net), y in tracks.items():
        if net == record.ring:
            ends[(region, net)] = (ring.mid_left - pad / 2, ring.mid_right + pad / 2)
            drawing.rect("metal2", ring.mid_left - pad / 2, y - pad / 2, ring.mid_right + pad / 2, y + pad / 2)
            landing(ring.mid_left, y)
            landing(ring.mid_right, y)
    # an end dummy ties to the side of the ring beyond it, so that the tie passes no other gate
    for index, row in enumerate(rows):
        for xc, x0, x1, net, dummy in row.gates:
            if not (dummy == "end" and net == record.ring):
                continue
            top = dims.gate_top
            if xc == row.gates[0][0]:
                rect(index, "locali", ring.inner[0] - 0.1, top - contact - rules["li.5"], xc, top + rules["li.5"])
            else:
                rect(index, "locali", xc, top - contact - rules["li.5"], ring.inner[2] + 0.1, top + rules["li.5"])

    # PINS
    for port in record.ports:
        if port == record.ring:
            drawing.label(port, "metal1", *ring.label_box)
            continue
        ys = [y for (region, net), y in tracks.items() if net == port]
        if not ys:
            raise LayoutError(f"{record.cell}: port {port} reaches no track")
        y = ys[0]
        if record.exits[port] == "right":
            drawing.label(port, "metal2", span1 - pad, y - pad / 2, span1, y + pad / 2)
        else:
            drawing.label(port, "metal2", span0, y - pad / 2, span0 + pad, y + pad / 2)

    # TRACK ENDS FOR THE PLACER
    drawing.ring = ring
    drawing.track_width = pad
    drawing.tracks = {}
    for (region, net), y in tracks.items():
        drawing.tracks.setdefault(net, []).append((y, *ends[(region, net)]))
    return drawing
