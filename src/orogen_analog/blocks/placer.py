from dataclasses import dataclass, field
from pathlib import Path

from .. import circuit, netlist, pdk, record
from ..magic import Drawing, LayoutError
from ..primitives import mos_array, poly_resistor

SIDES = ("left", "right")
PITCH = 0.70             # centre to centre of two routes on one metal
RAIL_WIDTH = 2.0
STRAP_WIDTH = 1.0
VIA2 = 0.28              # via2 as Magic draws it
VIA2_PAD = 0.37          # met2 and met3 around a via2


class FloorplanError(LayoutError):
    pass


@dataclass(frozen=True)
class Tap:
    array: str
    side: str
    index: int


@dataclass(frozen=True)
class Route:
    net: str
    trunk: float
    taps: tuple


@dataclass
class Array:
    cell: str
    x: float
    y: float
    nets: dict              # array port -> top net
    record: object          # record.ArrayRecord or poly_resistor.ResistorRecord
    drawing: Drawing
    box: tuple = None       # in top coordinates

    def top(self, port):
        return self.nets.get(port, port)

    @property
    def ring(self):
        return self.top(self.record.ring)


@dataclass(frozen=True)
class Floorplan:
    cell: str
    kit: str
    ports: tuple
    supplies: tuple         # (top rail net, bottom rail net[, left rail net])
    space: float
    arrays: dict
    routes: tuple


@dataclass
class Placement:
    drawing: Drawing
    lengths: dict = field(default_factory=dict)     # net -> um of top-level wire
    wires: dict = field(default_factory=dict)       # net -> (um of met2 stubs, um of met1 trunks)
    crossings: dict = field(default_factory=dict)   # net -> nets whose wires cross it
    rails: dict = field(default_factory=dict)       # supply net -> (x0, y0, x1, y1) of its met3 rail
    box: tuple = None                               # of every shape and array


# RECORD
def _need(table, key, kind, where):
    return record.need(table, key, kind, where, FloorplanError)


def _supplies(data, ports, where):
    supplies = tuple(_need(data, "supplies", list, where))
    if len(supplies) not in (2, 3) or len(set(supplies)) != len(supplies) or not all(net in ports for net in supplies):
        raise FloorplanError(f"{where}: supplies are two or three rail nets among the ports, top, bottom and left")
    return supplies


def _position(entry, here):
    at = _need(entry, "at", list, here)
    if len(at) != 2 or not all(isinstance(value, (int, float)) for value in at):
        raise FloorplanError(f"{here}: at is [x, y] in um")
    return float(at[0]), float(at[1])


def _array(root, cell):
    """The record of an array and its drawing."""
    source = root / "designs" / f"{cell}.toml"
    data = record.read_toml(source, "array record", FloorplanError)
    if data.get("kind") == "res_high_po":
        strips = poly_resistor.parse(data, str(source))
        return strips, poly_resistor.draw(strips, pdk.rules(strips.kit))
    array = record.parse(data, str(source))
    return array, mos_array.draw(array, pdk.rules(array.kit))


def parse(data, root, where="floorplan"):
    root = Path(root)
    cell = _need(data, "cell", str, where)
    kit = _need(data, "kit", str, where)
    pdk.rules(kit)
    schematic = circuit.load(root / _need(data, "circuit", str, where))
    supplies = _supplies(data, schematic.ports, where)
    space = record.positive(_need(data, "space", float, where), "space", where, FloorplanError)

    arrays = {}
    for entry in _need(data, "array", list, where):
        name = _need(entry, "cell", str, f"{where}: array")
        here = f"{where}: array {name}"
        if name in arrays:
            raise FloorplanError(f"{here}: placed twice")
        arrays[name] = Array(name, *_position(entry, here), dict(entry.get("nets", {})), *_array(root, name))

    routes = []
    for index, entry in enumerate(_need(data, "route", list, where)):
        here = f"{where}: route {index + 1}"
        net = _need(entry, "net", str, here)
        trunk = float(_need(entry, "trunk", float, here))
        taps = []
        for text in _need(entry, "taps", list, here):
            words = str(text).split()
            if len(words) not in (2, 3) or words[1] not in SIDES or (len(words) == 3 and not words[2].isdigit()):
                raise FloorplanError(f"{here} ({net}): tap {text!r} is not 'ARRAY left|right [TRACK]'")
            if words[0] not in arrays:
                raise FloorplanError(f"{here} ({net}): tap on {words[0]}, which is not placed")
            taps.append(Tap(words[0], words[1], int(words[2]) if len(words) == 3 else 0))
        if not taps:
            raise FloorplanError(f"{here} ({net}): a route has at least one tap")
        routes.append(Route(net, trunk, tuple(taps)))
    return Floorplan(cell, kit, schematic.ports, supplies, space, arrays, tuple(routes))


def load(path, root):
    return parse(record.read_toml(path, "floorplan", FloorplanError), root, where=str(path))


# CHECKS
def _overlap(first, second, gap=0.0):
    return (first[0] < second[2] + gap and second[0] < first[2] + gap
            and first[1] < second[3] + gap and second[1] < first[3] + gap)


def _place_arrays(plan):
    for array in plan.arrays.values():
        x0, y0, x1, y1 = array.drawing.bbox()
        array.box = (array.x + x0, array.y + y0, array.x + x1, array.y + y1)
    placed = list(plan.arrays.values())
    for k, first in enumerate(placed):
        for second in placed[k + 1:]:
            if _overlap(first.box, second.box, plan.space):
                raise FloorplanError(f"{plan.cell}: arrays {first.cell} and {second.cell} overlap "
                                     f"or sit closer than {plan.space:g} um")


def _track(plan, route, tap):
    """(y, x of the track end) in top coordinates of the track that the tap leaves by."""
    array = plan.arrays[tap.array]
    ports = [port for port in array.drawing.tracks if array.top(port) == route.net]
    if not ports:
        raise FloorplanError(f"{plan.cell}: route of net {route.net} taps {tap.array}, which has no port on {route.net}")
    tracks = array.drawing.tracks
    left = min(x0 for port in tracks if array.top(port) != array.ring for (_, x0, _) in tracks[port])
    right = max(x1 for port in tracks if array.top(port) != array.ring for (_, _, x1) in tracks[port])
    reaching = []
    for port in ports:
        for y, x0, x1 in tracks[port]:
            if array.top(port) == array.ring or (x0 <= left + 1e-6 if tap.side == "left" else x1 >= right - 1e-6):
                reaching.append((y, x0 if tap.side == "left" else x1))
    reaching.sort()
    if tap.index >= len(reaching):
        raise FloorplanError(f"{plan.cell}: {tap.array} has {len(reaching)} track(s) of {route.net} "
                             f"reaching its {tap.side} side, not {tap.index + 1}")
    y, x = reaching[tap.index]
    edge = array.box[0] if tap.side == "left" else array.box[2]
    if (route.trunk - edge) * (1 if tap.side == "right" else -1) <= 0:
        raise FloorplanError(f"{plan.cell}: trunk of net {route.net} at x = {route.trunk:g} is not "
                             f"{tap.side} of {tap.array}")
    return array.y + y, array.x + x


def _check_connected(plan):
    """Every net that two arrays share is joined by routes or by a rail, and every pin is reached."""
    rails = set(plan.supplies)
    holders = {}
    for array in plan.arrays.values():
        for port in array.drawing.tracks:
            holders.setdefault(array.top(port), set()).add(array.cell)
        holders.setdefault(array.ring, set()).add(array.cell)
    for route in plan.routes:
        if route.net in rails:
            raise FloorplanError(f"{plan.cell}: {route.net} is a rail net and takes no route")
        if route.net not in holders:
            raise FloorplanError(f"{plan.cell}: route of net {route.net}, which no array has")
        for tap in route.taps:
            if tap.array not in holders[route.net]:
                raise FloorplanError(f"{plan.cell}: route of net {route.net} taps {tap.array}, "
                                     f"which has no port on {route.net}")

    for net, cells in holders.items():
        if net in rails:
            loose = [array.cell for array in plan.arrays.values() if array.cell in cells and array.ring != net]
            if loose:
                raise FloorplanError(f"{plan.cell}: net {net} is left unrouted in {', '.join(sorted(loose))}, "
                                     f"whose ring is not on {net}")
            continue
        group = {cell: cell for cell in cells}

        def find(cell):
            while group[cell] != cell:
                cell = group[cell]
            return cell

        for route in plan.routes:
            if route.net == net:
                first = find(route.taps[0].array)
                for tap in route.taps[1:]:
                    group[find(tap.array)] = first
        parts = sorted({find(cell) for cell in cells})
        if len(parts) > 1:
            raise FloorplanError(f"{plan.cell}: net {net} is left unrouted between {' and '.join(parts)}")
        if net in plan.ports and not any(route.net == net for route in plan.routes):
            raise FloorplanError(f"{plan.cell}: pin {net} has no route to label")
    for port in plan.ports:
        if port not in holders:
            raise FloorplanError(f"{plan.cell}: pin {port} is on no array")


# DRAWING
def place(plan, gds_dir):
    rules = pdk.rules(plan.kit)
    _place_arrays(plan)
    _check_connected(plan)
    any_array = next(iter(plan.arrays.values()))
    pad = any_array.drawing.track_width
    via = rules["via.1a"] + 2 * rules["via.4a"]
    drawing = Drawing(rules)
    placement = Placement(drawing)

    # ROUTES
    # a route is one met1 trunk with a met2 stub from each tapped array; a single tap is a stub alone
    stubs = []       # (net, x0, x1, y, tapped array)
    trunks = []      # (net, x, y0, y1)
    for route in plan.routes:
        ends = [_track(plan, route, tap) for tap in route.taps]
        stub_length = trunk_length = 0.0
        for (y, x), tap in zip(ends, route.taps):
            x0, x1 = sorted((x, route.trunk))
            stubs.append((route.net, x0 - pad / 2, x1 + pad / 2, y, tap.array))
            stub_length += x1 - x0
        ys = [y for (y, _) in ends]
        if len(ends) > 1:
            trunks.append((route.net, route.trunk, min(ys), max(ys)))
            trunk_length = max(ys) - min(ys)
        before = placement.wires.get(route.net, (0.0, 0.0))
        placement.wires[route.net] = (before[0] + stub_length, before[1] + trunk_length)
        placement.lengths[route.net] = sum(placement.wires[route.net])

    for net, x0, x1, y, own in stubs:
        box = (x0, y - pad / 2, x1, y + pad / 2)
        for array in plan.arrays.values():
            if array.cell != own and _overlap(box, array.box):
                raise FloorplanError(f"{plan.cell}: route of net {net} from {own} crosses array {array.cell}")
    for net, x, y0, y1 in trunks:
        box = (x - pad / 2, y0 - pad / 2, x + pad / 2, y1 + pad / 2)
        for array in plan.arrays.values():
            if _overlap(box, array.box):
                raise FloorplanError(f"{plan.cell}: trunk of net {net} crosses array {array.cell}")
    for k, first in enumerate(stubs):
        for second in stubs[k + 1:]:
            if first[0] != second[0] and abs(first[3] - second[3]) < PITCH - 1e-6 and first[1] < second[2] and second[1] < first[2]:
                raise FloorplanError(f"{plan.cell}: nets {first[0]} and {second[0]} meet on met2 at y = {first[3]:.2f}")
    for k, first in enumerate(trunks):
        for second in trunks[k + 1:]:
            if first[0] != second[0] and abs(first[1] - second[1]) < PITCH - 1e-6 and first[2] < second[3] and second[2] < first[3]:
                raise FloorplanError(f"{plan.cell}: nets {first[0]} and {second[0]} meet on met1 at x = {first[1]:.2f}")
    for net, x0, x1, y, _ in stubs:
        for other, x, y0, y1 in trunks:
            if other != net and x0 < x < x1 and y0 <= y <= y1:
                placement.crossings.setdefault(net, set()).add(other)
                placement.crossings.setdefault(other, set()).add(net)

    for net, x0, x1, y, _ in stubs:
        drawing.rect("metal2", x0, y - pad / 2, x1, y + pad / 2)
    for net, x, y0, y1 in trunks:
        drawing.rect("metal1", x - pad / 2, y0 - pad / 2, x + pad / 2, y1 + pad / 2)
        for stub in stubs:
            if stub[0] == net and y0 <= stub[3] <= y1 and stub[1] <= x <= stub[2]:
                drawing.rect("m2contact", x - via / 2, stub[3] - via / 2, x + via / 2, stub[3] + via / 2)

    # RAILS
    # The top rail takes every ring on the first supply and the bottom rail every ring on the second,
    # each by a met3 strap from the ring's top or bottom side. A third supply runs down the left
    # edge, and its rings reach it from the top left corner of the ring by a met3 strap to the left.
    left = min(array.box[0] for array in plan.arrays.values())
    right = max(array.box[2] for array in plan.arrays.values())
    top = max(array.box[3] for array in plan.arrays.values()) + plan.space
    bottom = min(array.box[1] for array in plan.arrays.values()) - plan.space
    rails = {plan.supplies[0]: (top, top + RAIL_WIDTH), plan.supplies[1]: (bottom - RAIL_WIDTH, bottom)}
    side = None
    if len(plan.supplies) == 3:
        side = (left - plan.space - RAIL_WIDTH, left - plan.space)
    straps = []      # (net, x, y, y of the rail end, array) of each vertical strap
    sideways = []    # (net, x, y, array) of each strap to the left rail
    for array in plan.arrays.values():
        ring = array.drawing.ring
        if side and array.ring == plan.supplies[2]:
            x = array.x + (ring.outer[0] + ring.inner[0]) / 2
            y = array.y + (ring.outer[3] + ring.inner[3]) / 2
            sideways.append((array.ring, x, y, array.cell))
            continue
        if array.ring not in rails:
            continue
        x = array.x + (ring.outer[0] + ring.outer[2]) / 2
        upward = array.ring == plan.supplies[0]
        edge = ring.outer[3] - (ring.outer[3] - ring.inner[3]) / 2 if upward else (ring.outer[1] + ring.inner[1]) / 2
        y = array.y + edge
        rail = rails[array.ring]
        straps.append((array.ring, x, y, rail[0] if upward else rail[1], array.cell))
    for k, first in enumerate(straps):
        for second in straps[k + 1:]:
            if first[0] != second[0] and abs(first[1] - second[1]) < STRAP_WIDTH + 0.3 \
                    and min(first[2], first[3]) < max(second[2], second[3]) and min(second[2], second[3]) < max(first[2], first[3]):
                raise FloorplanError(f"{plan.cell}: straps of {first[4]} and {second[4]} meet on met3")
    reach = STRAP_WIDTH / 2 + 0.3 + VIA2_PAD / 2
    for net, x, y, cell in sideways:
        for _, xs, y0, y1, second in straps:
            if side[1] - reach < xs < x + reach and min(y0, y1) - reach < y < max(y0, y1) + reach:
                raise FloorplanError(f"{plan.cell}: straps of {cell} and {second} meet on met3")
    for net, (y0, y1) in rails.items():
        drawing.rect("metal3", left, y0, right, y1)
        drawing.label(net, "metal3", left, y0, left + RAIL_WIDTH, y1)
        placement.rails[net] = (left, y0, right, y1)
    if side:
        y0, y1 = rails[plan.supplies[1]][0], rails[plan.supplies[0]][1]
        drawing.rect("metal3", side[0], y0, side[1], y1)
        placement.rails[plan.supplies[2]] = (side[0], y0, side[1], y1)
        drawing.label(plan.supplies[2], "metal3", side[0], y0, side[1], y0 + RAIL_WIDTH)

    def stack(x, y):
        drawing.rect("metal1", x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)
        drawing.rect("m2contact", x - via / 2, y - via / 2, x + via / 2, y + via / 2)
        drawing.rect("metal2", x - VIA2_PAD / 2, y - VIA2_PAD / 2, x + VIA2_PAD / 2, y + VIA2_PAD / 2)
        drawing.rect("m3contact", x - VIA2 / 2, y - VIA2 / 2, x + VIA2 / 2, y + VIA2 / 2)

    for net, x, y, end, _ in straps:
        stack(x, y)
        drawing.rect("metal3", x - STRAP_WIDTH / 2, min(y, end) - VIA2_PAD / 2, x + STRAP_WIDTH / 2, max(y, end) + VIA2_PAD / 2)
    for net, x, y, _ in sideways:
        stack(x, y)
        drawing.rect("metal3", side[0], y - STRAP_WIDTH / 2, x + VIA2_PAD / 2, y + STRAP_WIDTH / 2)

    # PINS
    for port in plan.ports:
        if port in plan.supplies:
            continue
        route = next(route for route in plan.routes if route.net == port)
        trunk = next((trunk for trunk in trunks if trunk[0] == port), None)
        if trunk:
            _, x, y0, y1 = trunk
            drawing.label(port, "metal1", x - pad / 2, y1 - pad / 2, x + pad / 2, y1 + pad / 2)
        else:
            stub = next(stub for stub in stubs if stub[0] == port)
            x = route.trunk
            drawing.label(port, "metal2", x - pad / 2, stub[3] - pad / 2, x + pad / 2, stub[3] + pad / 2)

    # SUBCELLS
    for array in plan.arrays.values():
        drawing.place(array.cell, Path(gds_dir) / f"{array.cell}.gds", array.x, array.y)
    boxes = [drawing.bbox()] + [array.box for array in plan.arrays.values()]
    placement.box = (min(box[0] for box in boxes), min(box[1] for box in boxes),
                     max(box[2] for box in boxes), max(box[3] for box in boxes))
    return placement


# SCHEMATIC DUMMIES
def dummy_lines(plan):
    """Netlist lines of every dummy in the placed arrays, on the top cell's nets."""
    lines = []
    for array in plan.arrays.values():
        if isinstance(array.record, poly_resistor.ResistorRecord):
            strips = array.record
            size = f"W={strips.w:g} L={strips.l:g}"
            for k in (1, 2):
                lines.append(f"X{strips.name}D_{k} {array.ring} {array.ring} {array.ring} {strips.model} {size}")
            continue
        cells = array.record
        for row_index, row in enumerate(cells.rows):
            count = 0
            for index, code in enumerate(row.pattern):
                if code != record.DUMMY:
                    continue
                count += 1
                left, right = (array.top(net) for net in netlist.dummy_nets(cells, row.pattern, index))
                lines.append(f"XD_{array.cell}_{row_index}_{count} {left} {array.top(cells.off)} {right} "
                             f"{array.top(cells.bulk)} {cells.model} W={row.finger_w:g} L={row.l:g}")
    return lines


# BLOCKS
# A top cell of whole blocks, each placed by the origin of its own floorplan.
# Nets between blocks run on met4, which no block uses: a horizontal trunk at y = track, a vertical drop
# to each pin, and a via stack from the pin's metal up to met4.
M4_WIDTH = 0.40          # covers via3 with the met4 enclosure
M4_SPACE = 0.30          # met4.2
VIA3 = 0.32              # via3 as Magic draws it
M3_PAD = 0.50            # met3 around via2 and via3, at least met3.6 in area
LABEL_LAYERS = {"metal1": 0, "metal2": 1, "metal3": 2}


@dataclass
class Block:
    cell: str
    x: float
    y: float
    nets: dict              # block port -> top net
    plan: Floorplan
    placement: Placement = None
    box: tuple = None       # in top coordinates

    def top(self, port):
        return self.nets.get(port, port)


@dataclass(frozen=True)
class Link:
    net: str
    track: float
    pins: tuple             # (block, port) of each end


@dataclass(frozen=True)
class Assembly:
    cell: str
    kit: str
    ports: tuple
    supplies: tuple
    space: float
    blocks: dict
    links: tuple


def subckt_ports(path, cell):
    return tuple(netlist.subckt_ports(path, cell, FloorplanError, "schematic"))


def parse_assembly(data, root, where="floorplan"):
    root = Path(root)
    cell = _need(data, "cell", str, where)
    kit = _need(data, "kit", str, where)
    pdk.rules(kit)
    ports = subckt_ports(root / _need(data, "schematic", str, where), cell)
    supplies = _supplies(data, ports, where)
    space = record.positive(_need(data, "space", float, where), "space", where, FloorplanError)

    blocks = {}
    for entry in _need(data, "block", list, where):
        name = _need(entry, "cell", str, f"{where}: block")
        here = f"{where}: block {name}"
        if name in blocks:
            raise FloorplanError(f"{here}: placed twice")
        x, y = _position(entry, here)
        plan = load(root / "designs" / f"{name}_floorplan.toml", root)
        nets = dict(entry.get("nets", {}))
        for port in nets:
            if port not in plan.ports:
                raise FloorplanError(f"{here}: {port} is no pin of {name}")
        blocks[name] = Block(name, x, y, nets, plan)

    links = []
    for index, entry in enumerate(data.get("link", [])):
        here = f"{where}: link {index + 1}"
        net = _need(entry, "net", str, here)
        track = float(_need(entry, "track", float, here))
        pins = []
        for text in _need(entry, "pins", list, here):
            words = str(text).split()
            if len(words) != 2 or words[0] not in blocks:
                raise FloorplanError(f"{here} ({net}): pin {text!r} is not 'BLOCK PIN' of a placed block")
            block = blocks[words[0]]
            if words[1] not in block.plan.ports or block.top(words[1]) != net:
                raise FloorplanError(f"{here} ({net}): {words[1]} of {words[0]} is not on net {net}")
            pins.append((words[0], words[1]))
        if len(pins) < 2:
            raise FloorplanError(f"{here} ({net}): a link joins at least two pins")
        links.append(Link(net, track, tuple(pins)))
    return Assembly(cell, kit, ports, supplies, space, blocks, tuple(links))


def load_assembly(path, root):
    return parse_assembly(record.read_toml(path, "floorplan", FloorplanError), root, where=str(path))


def _pin(block, port):
    """(layer, x0, y0, x1, y1) in top coordinates of the label of a block's pin."""
    for text, layer, x0, x1, y0, y1 in block.placement.drawing.labels:
        if text == port:
            return layer, block.x + x0, block.y + y0, block.x + x1, block.y + y1
    raise FloorplanError(f"{block.cell} has no label {port}")


def _check_blocks(plan):
    placed = list(plan.blocks.values())
    for k, first in enumerate(placed):
        for second in placed[k + 1:]:
            if _overlap(first.box, second.box, plan.space):
                raise FloorplanError(f"{plan.cell}: blocks {first.cell} and {second.cell} overlap "
                                     f"or sit closer than {plan.space:g} um")

    # every net that leaves a block is a rail, a pin of the top cell or a link
    linked = {link.net for link in plan.links}
    holders = {}
    for block in placed:
        if block.plan.supplies[:2] != plan.supplies[:2]:
            raise FloorplanError(f"{plan.cell}: {block.cell} has its rails in another order")
        for port in block.plan.ports:
            holders.setdefault(block.top(port), []).append(block.cell)
    for net, cells in holders.items():
        if net in plan.supplies or net in linked:
            continue
        if len(cells) > 1:
            raise FloorplanError(f"{plan.cell}: net {net} is left unrouted between {' and '.join(cells)}")
        if net not in plan.ports:
            raise FloorplanError(f"{plan.cell}: net {net} of {cells[0]} is neither a pin nor linked")
    for port in plan.ports:
        if port not in holders:
            raise FloorplanError(f"{plan.cell}: pin {port} is on no block")
    for link in plan.links:
        ends = {cell for cell, _ in link.pins}
        if set(holders.get(link.net, [])) - ends:
            raise FloorplanError(f"{plan.cell}: link of net {link.net} leaves out "
                                 f"{', '.join(sorted(set(holders[link.net]) - ends))}")


def place_blocks(plan, gds_dir):
    for block in plan.blocks.values():
        block.placement = place(block.plan, gds_dir)
        x0, y0, x1, y1 = block.placement.box
        block.box = (block.x + x0, block.y + y0, block.x + x1, block.y + y1)
    _check_blocks(plan)
    drawing = Drawing(pdk.rules(plan.kit))
    placement = Placement(drawing)
    blocks = list(plan.blocks.values())

    def rail(block, net):
        x0, y0, x1, y1 = block.placement.rails[net]
        return block.x + x0, block.y + y0, block.x + x1, block.y + y1

    # RAILS
    # Each rail runs across every block at the height of the block that reaches furthest out, and a
    # block whose own rail lies further in reaches it by a met3 strap from its rail's right end.
    top_net, bottom_net = plan.supplies[:2]
    for net, upward in ((top_net, True), (bottom_net, False)):
        boxes = {block.cell: rail(block, net) for block in blocks}
        outer = (max if upward else min)(boxes.values(), key=lambda box: box[3] if upward else box[1])
        y0, y1 = outer[1], outer[3]
        straps = []
        for block in blocks:
            box = boxes[block.cell]
            if abs(box[1] - y0) < 1e-6 and abs(box[3] - y1) < 1e-6:
                continue
            x = box[2] - RAIL_WIDTH / 2
            strap = (x - STRAP_WIDTH / 2, box[3], x + STRAP_WIDTH / 2, y0) if upward \
                else (x - STRAP_WIDTH / 2, y1, x + STRAP_WIDTH / 2, box[1])
            for other in blocks:
                if _overlap(strap, other.box):
                    raise FloorplanError(f"{plan.cell}: strap of {net} from {block.cell} crosses block {other.cell}")
            straps.append(strap)
        left = min([box[0] for box in boxes.values()] + [strap[0] for strap in straps])
        right = max([box[2] for box in boxes.values()] + [strap[2] for strap in straps])
        drawing.rect("metal3", left, y0, right, y1)
        placement.rails[net] = (left, y0, right, y1)
        for strap in straps:
            drawing.rect("metal3", *strap)

    # LINKS
    rules = drawing.rules
    via1 = rules["via.1a"] + 2 * rules["via.4a"]
    segments = []        # (net, box) of every met4 wire
    for link in plan.links:
        ends = []
        for cell, port in link.pins:
            layer, x0, y0, x1, y1 = _pin(plan.blocks[cell], port)
            if layer not in ("metal1", "metal2"):
                raise FloorplanError(f"{plan.cell}: pin {port} of {cell} is on {layer}, not met1 or met2")
            x, y = (x0 + x1) / 2, (y0 + y1) / 2
            ends.append((x, y))
            if layer == "metal1":
                drawing.rect("m2contact", x - via1 / 2, y - via1 / 2, x + via1 / 2, y + via1 / 2)
            drawing.rect("metal2", x - VIA2_PAD / 2, y - VIA2_PAD / 2, x + VIA2_PAD / 2, y + VIA2_PAD / 2)
            drawing.rect("m3contact", x - VIA2 / 2, y - VIA2 / 2, x + VIA2 / 2, y + VIA2 / 2)
            drawing.rect("metal3", x - M3_PAD / 2, y - M3_PAD / 2, x + M3_PAD / 2, y + M3_PAD / 2)
            drawing.rect("via3", x - VIA3 / 2, y - VIA3 / 2, x + VIA3 / 2, y + VIA3 / 2)
            half = M4_WIDTH / 2
            segments.append((link.net, (x - half, min(y, link.track) - half, x + half, max(y, link.track) + half)))
        xs = [x for x, _ in ends]
        half = M4_WIDTH / 2
        segments.append((link.net, (min(xs) - half, link.track - half, max(xs) + half, link.track + half)))
        placement.lengths[link.net] = max(xs) - min(xs) + sum(abs(y - link.track) for _, y in ends)
    for k, (net, box) in enumerate(segments):
        for other, second in segments[k + 1:]:
            if net != other and _overlap(box, second, M4_SPACE - 1e-6):
                raise FloorplanError(f"{plan.cell}: links of {net} and {other} come closer than met4.2")
    for _, box in segments:
        drawing.rect("metal4", *box)

    # PINS
    for port in plan.ports:
        if port in (top_net, bottom_net):
            x0, y0, _, y1 = placement.rails[port]
            drawing.label(port, "metal3", x0, y0, x0 + RAIL_WIDTH, y1)
            continue
        block, name = next((block, name) for block in blocks for name in block.plan.ports if block.top(name) == port)
        layer, x0, y0, x1, y1 = _pin(block, name)
        drawing.rect(layer, x0, y0, x1, y1)
        drawing.label(port, layer, x0, y0, x1, y1)

    for block in blocks:
        drawing.place(block.cell, Path(gds_dir) / f"{block.cell}.gds", block.x, block.y)
    placement.box = (min(block.box[0] for block in blocks), min(block.box[1] for block in blocks),
                     max(block.box[2] for block in blocks), max(block.box[3] for block in blocks))
    return placement
