from dataclasses import dataclass

from ..pdk import MOS

TAP = {
    "nmos": ("mvpsubdiff", "mvpsubdiffcont"),
    "pmos": ("mvnsubdiff", "mvnsubdiffcont"),
    "nmos_1v8": ("psubdiff", "psubdiffcont"),
    "pmos_1v8": ("nsubdiff", "nsubdiffcont"),
}


@dataclass
class Ring:
    inner: tuple
    outer: tuple
    mid_left: float
    mid_right: float
    label_box: tuple


def draw_ring(drawing, rules, kind, x0, y0, x1, y1):
    tap, contact = TAP[kind]
    enclosure = rules["licon.7"]
    width = rules.snap(rules["licon.1"] + 2 * enclosure)
    outer = (x0 - width, y0 - width, x1 + width, y1 + width)
    sides = [
        (outer[0], outer[1], x0, outer[3]),
        (x1, outer[1], outer[2], outer[3]),
        (outer[0], outer[1], outer[2], y0),
        (outer[0], y1, outer[2], outer[3]),
    ]
    for sx0, sy0, sx1, sy1 in sides:
        for layer in (tap, "locali", "metal1"):
            drawing.rect(layer, sx0, sy0, sx1, sy1)
        for layer in (contact, "viali"):
            drawing.rect(layer, sx0 + enclosure, sy0 + enclosure, sx1 - enclosure, sy1 - enclosure)
    well = MOS[kind].well
    if well:
        grow = rules[well] + 0.07
        drawing.rect("nwell", outer[0] - grow, outer[1] - grow, outer[2] + grow, outer[3] + grow)
    label_box = (outer[0], (y0 + y1) / 2 - width / 2, x0, (y0 + y1) / 2 + width / 2)
    return Ring((x0, y0, x1, y1), outer, x0 - width / 2, x1 + width / 2, label_box)


def draw_strip(drawing, rules, kind, ring, y):
    """A tap strip across the inside of the ring at height y, joined to the ring at both ends."""
    tap, contact = TAP[kind]
    enclosure = rules["licon.7"]
    half = rules.snap(rules["licon.1"] + 2 * enclosure) / 2
    x0, x1 = ring.inner[0], ring.inner[2]
    for layer in (tap, "locali"):
        drawing.rect(layer, x0, y - half, x1, y + half)
    drawing.rect(contact, x0 + enclosure, y - half + enclosure, x1 - enclosure, y + half - enclosure)
