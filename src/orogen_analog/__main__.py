import argparse
import sys
from pathlib import Path

from . import benches, circuit, magic, netlist, pdk, record
from .blocks import placer
from .primitives import mos_array, poly_resistor

ARRAYS = ["pair_nmos", "mirror_nmos", "mirror_pmos", "triode_resistor",
          "bias_nmos", "replica_pmos", "supply_pmos", "mirror_pmos_diode",
          "shifter_nmos", "shifter_pmos", "shifter_nmos_1v8", "shifter_pmos_1v8"]
RESISTORS = ["poly_resistor"]
CIRCUITS = ["ota_rlcmfb", "ota_conventional", "level_shifter"]
BLOCKS = ["ota_rlcmfb", "ota_conventional", "level_shifter"]
OTA_BENCHES = ["openloop", "loopgain", "follower", "slew", "psrr", "cmrr", "noise"]


def build_cells(root):
    for name in ARRAYS:
        source = f"designs/{name}.toml"
        array = record.load(root / source)
        (root / "cells" / f"{name}.spice").write_text(netlist.array_netlist(array, source))
        print(f"cells/{name}.spice")
    for name in RESISTORS:
        source = f"designs/{name}.toml"
        strips = poly_resistor.load(root / source)
        (root / "cells" / f"{name}.spice").write_text(poly_resistor.netlist(strips, source))
        print(f"cells/{name}.spice")
    for name in CIRCUITS:
        source = f"designs/{name}.toml"
        ota = circuit.load(root / source)
        floorplan = f"designs/{name}_floorplan.toml"
        dummies = placer.dummy_lines(placer.load(root / floorplan, root))
        (root / "cells" / f"{name}.spice").write_text(circuit.netlist(ota, source, dummies, floorplan))
        print(f"cells/{name}.spice")


def build_layouts(root):
    # every record is checked and drawn before Magic writes any GDS
    drawings = {}
    for name in ARRAYS:
        array = record.load(root / "designs" / f"{name}.toml")
        drawings[name] = mos_array.draw(array, pdk.rules(array.kit))
    for name in RESISTORS:
        strips = poly_resistor.load(root / "designs" / f"{name}.toml")
        drawings[name] = poly_resistor.draw(strips, pdk.rules(strips.kit))
    out = root / "build" / "gds"
    for name in BLOCKS:
        plan = placer.load(root / "designs" / f"{name}_floorplan.toml", root)
        drawings[name] = placer.place(plan, out).drawing
    out.mkdir(parents=True, exist_ok=True)
    for name, drawing in drawings.items():
        print(magic.run(drawing, name, out).relative_to(root))


def ota_decks(root):
    """The context of every OTA bench, by bench name."""
    ota = circuit.load(root / "designs" / "ota_rlcmfb.toml")
    conventional = circuit.load(root / "designs" / "ota_conventional.toml")
    decks = {name: benches.ota_context(ota) for name in OTA_BENCHES}
    decks["compare"] = benches.ota_context(ota, reference=conventional)
    decks["mismatch"] = benches.ota_context(ota, limits=benches.together_limits(root / "signoff" / "ota.limits.toml"))
    return decks


def build_benches(root):
    mirror = record.load(root / "designs" / "mirror_nmos.toml")
    deck = benches.render("mirror.sp.j2", benches.mirror_context(mirror))
    (root / "benches" / "mirror.sp").write_text(deck)
    print("benches/mirror.sp")

    ota = circuit.load(root / "designs" / "ota_rlcmfb.toml")
    primitives = {
        "pair": benches.pair_context(record.load(root / "designs" / "pair_nmos.toml"), ota),
        "poly_resistor": benches.poly_context(poly_resistor.load(root / "designs" / "poly_resistor.toml")),
        "triode": benches.triode_context(record.load(root / "designs" / "triode_resistor.toml"), ota),
    }
    for name, context in primitives.items():
        (root / "benches" / f"{name}.sp").write_text(benches.render(f"{name}.sp.j2", context))
        print(f"benches/{name}.sp")

    for name, context in ota_decks(root).items():
        (root / "benches" / f"{name}.sp").write_text(benches.render(f"{name}.sp.j2", context))
        print(f"benches/{name}.sp")

    source = "designs/level_shifter.toml"
    shifter = circuit.load(root / source)
    wiring = record.read_toml(root / source)
    context = benches.switching_context(shifter, ota, "designs/ota_rlcmfb.toml",
                                        {"en": wiring["wire_en_ff"], "en_b": wiring["wire_en_b_ff"]})
    (root / "benches" / "switching.sp").write_text(benches.render("switching.sp.j2", context))
    print("benches/switching.sp")


STEPS = {"cells": build_cells, "layouts": build_layouts, "benches": build_benches}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="orogen_analog")
    parser.add_argument("step", choices=["all", *STEPS])
    parser.add_argument("--root", default=".", type=Path)
    args = parser.parse_args(argv)
    root = args.root.resolve()
    try:
        for name, step in STEPS.items():
            if args.step in ("all", name):
                step(root)
    except (record.RecordError, circuit.CircuitError, pdk.PdkError, magic.LayoutError) as error:
        print(f"orogen_analog: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
