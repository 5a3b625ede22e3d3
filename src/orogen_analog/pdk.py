import os
from dataclasses import dataclass
from pathlib import Path

KITS = {
    "sky130": {
        "grid": 0.005,

        # DIFFUSION AND TAP
        # The periphery rules list difftap.14 to difftap.23 and nwell.8 with an hv prefix.
        "difftap.1": 0.15,        # diffusion or tap width
        "difftap.2": 0.42,        # thin-oxide channel width
        "difftap.3": 0.27,        # diffusion or tap to diffusion or tap
        "difftap.8": 0.18,        # n-well enclosure of thin-oxide p+ diffusion
        "difftap.10": 0.18,       # n-well enclosure of thin-oxide n+ tap
        "difftap.14": 0.29,       # thick-oxide diffusion width
        "difftap.15b": 0.37,      # thick-oxide n+ diffusion to p+ tap
        "difftap.19": 0.33,       # n-well enclosure of thick-oxide n+ tap
        "difftap.22": 0.18,       # HVI enclosure of thick-oxide diffusion or tap
        "difftap.23": 0.18,       # thin-oxide diffusion or tap to the HVI marker

        # NWELL
        "nwell.1": 0.84,
        "nwell.2a": 1.27,         # n-well to n-well outside the HVI marker
        "nwell.8": 2.00,          # n-well inside the HVI marker to an n-well on another net

        # POLY
        "poly.1a": 0.15,          # poly width, the shortest thin-oxide gate
        "poly.2": 0.21,
        "poly.4": 0.075,          # field poly to diffusion
        "poly.7": 0.25,           # diffusion beyond gate
        "poly.8": 0.13,           # poly endcap beyond diffusion
        "poly.1b": 0.50,          # gate length inside the thick-oxide marker
        "poly.9": 0.48,           # poly resistor to diffusion or other poly

        # LICON
        "licon.1": 0.17,
        "licon.1c": 2.00,         # contact length on a precision poly resistor
        "licon.5c": 0.06,         # diffusion enclosure, two opposite sides
        "licon.7": 0.12,          # tap enclosure, one direction
        "licon.8": 0.05,          # poly enclosure
        "licon.8a": 0.08,         # poly enclosure, two opposite sides
        "licon.11": 0.055,        # diffusion contact to gate
        "licon.14": 0.19,         # poly contact to diffusion

        # LOCAL INTERCONNECT
        "li.5": 0.08,             # enclosure of licon, one direction

        # MET1
        "met1.5": 0.06,           # enclosure of mcon, one direction

        # VIA1 AND MET2
        "via.1a": 0.15,
        "via.4a": 0.055,          # met1 enclosure of via
        "via.5a": 0.085,          # met1 enclosure of via, one direction
        "met2.2": 0.14,
    },
}

DEVICES = {
    "sky130": {
        "nmos": "sky130_fd_pr__nfet_g5v0d10v5",
        "pmos": "sky130_fd_pr__pfet_g5v0d10v5",
        "nmos_1v8": "sky130_fd_pr__nfet_01v8",
        "pmos_1v8": "sky130_fd_pr__pfet_01v8",
        "res_high_po": "sky130_fd_pr__res_high_po",
    },
}


@dataclass(frozen=True)
class Mos:
    length: str             # rule of the shortest gate
    width: str              # rule of the narrowest finger
    ring_space: str         # rule of source or drain diffusion to the guard ring's tap
    well: str = None        # rule of the n-well around an n+ tap ring; None for a p+ ring in the substrate


# MOS KINDS OF AN ARRAY
# Magic draws the HVI marker around the mv layers of the thick-oxide kinds. The 1.8 V kinds are
# painted on the thin-oxide layers and must keep difftap.23 from that marker. Around a thick p+ ring
# Magic widens the marker to 0.84 um, so it ends 0.215 um outside the ring and a 1.8 V ring needs
# 0.395 um from it. Only the kit's full KLayout deck checks difftap.23, not signoff's decks.
MOS = {
    "nmos": Mos("poly.1b", "difftap.14", "difftap.15b"),
    "pmos": Mos("poly.1b", "difftap.14", "difftap.15b", "difftap.19"),
    "nmos_1v8": Mos("poly.1a", "difftap.2", "difftap.3"),
    "pmos_1v8": Mos("poly.1a", "difftap.2", "difftap.3", "difftap.10"),
}

# GATE OXIDE
# toxe = 11.75 nm in the kit's g5v0d10v5 models, so about 2.94 fF/um2.
COX_FF_UM2 = {"sky130": 3.9 * 8.854e-3 / 11.75e-3}

# RES_HIGH_PO AT NOMINAL
# The kit's model: a head of 345.8 ohm/sq over w + 0.1558 um by 1 um, and a body of 325 ohm/sq over
# w by l + 0.247 um; res corners move the body sheet by +45 and -48 ohm/sq.
RESISTORS = {
    "sky130": {
        "res_high_po": {"sheet": 325.0, "head": 345.8, "head_w": 0.1558, "body_l": 0.247,
                        "sheet_high": 370.0, "sheet_low": 277.0, "widths": (0.35, 0.69, 1.41, 2.85, 5.73)},
    },
}


class PdkError(ValueError):
    pass


def kit_file(relative, what):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise PdkError("PDK_ROOT is not set")
    path = Path(root) / "sky130A" / relative
    if not path.is_file():
        raise PdkError(f"no {what} at {path}")
    return path


class Rules:
    def __init__(self, kit, values):
        self.kit = kit
        self.values = values

    def __getitem__(self, name):
        try:
            return self.values[name]
        except KeyError:
            raise PdkError(f"rule {name} has no value for kit {self.kit}") from None

    def snap(self, value):
        grid = self["grid"]
        return round(round(value / grid) * grid, 6)


def rules(kit="sky130"):
    if kit not in KITS:
        raise PdkError(f"unknown kit {kit!r}; this library knows {', '.join(sorted(KITS))}")
    return Rules(kit, dict(KITS[kit]))


def device_model(kit, kind):
    if kit not in DEVICES:
        raise PdkError(f"unknown kit {kit!r}; this library knows {', '.join(sorted(DEVICES))}")
    try:
        return DEVICES[kit][kind]
    except KeyError:
        raise PdkError(f"kit {kit} has no {kind!r} device; use {', '.join(DEVICES[kit])}") from None


def resistor(kit, kind):
    device_model(kit, kind)
    try:
        return RESISTORS[kit][kind]
    except KeyError:
        raise PdkError(f"{kind} of kit {kit} is not a resistor") from None


def resistance(kit, kind, w, l, sheet="sheet"):
    """Ohms of a strip of res_high_po drawn w by l um, from the kit's head and body model."""
    values = resistor(kit, kind)
    return values["head"] / (w + values["head_w"]) + values[sheet] * (l + values["body_l"]) / w
