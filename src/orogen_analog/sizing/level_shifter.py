import math

from .. import circuit, pdk
from .common import KIT, Devices, SizingError, corners

PULLDOWN = (5.0, 1.0, 2.5)      # W, L and finger of MD1 and MD2
LATCH = (2.0, 2.0, 0.5)         # W, L and finger of MX1 and MX2, long so the pull-downs stay small
INVERTER_L = 1.0
INVERTER_FINGER = 5.0
# The output inverters drive the gates of the OTA's switches, so each edge at out and out_b should take
# a few ns against the 20 ns of the delay row, and the PMOS is twice the NMOS.
EDGE_NS = 3.0
PMOS_RATIO = 2
# Current spread of one device over mismatch, in % um (sigma times the square root of W L). The mirror
# bench read 5.9 % for M6 against M5 (10/1 um each) in weak inversion, the worst case for the kit's
# voff term, so 5.9 / sqrt(2) % for one device of 10 um2 (design review, second review case 2).
SPREAD_PCT_UM = 5.9 / math.sqrt(2) * math.sqrt(10.0)
SIGMAS = 3

INPUT = {"MIN": ("nmos_1v8", 1.0, 0.5), "MIP": ("pmos_1v8", 2.0, 1.0)}     # kind, W and finger at L = 0.15 um
INPUT_L = 0.15
# MOS capacitors that tip the latch towards out low while vdd rises with vddl absent: xb to vdd, x to vss
SKEW = (10.0, 2.0, 5.0)
# wiring of en and en_b in the extracted ota_buffer, the OTA's own and the met4 links from the shifter
# (python -m orogen_analog.wiring on the netlist of signoff run signoff/level_shifter.toml)
WIRING_FF = {"en": 47.61, "en_b": 60.30}

PORTS = ["in", "out", "out_b", "vdd", "vddl", "vss"]
OTA = "designs/ota_rlcmfb.toml"
LOAD_OUT = ("SIB", "SC")                    # en
LOAD_OUT_B = ("SNB", "SVB", "SD", "SCH")    # en_b


def gate_pf(ota, names):
    """Gate area of the switches that a net drives, at the oxide's full capacitance."""
    cox = pdk.COX_FF_UM2[ota.kit]
    try:
        return sum(ota.devices[name].w * ota.devices[name].l for name in names) * cox / 1e3
    except KeyError as error:
        raise SizingError(f"{OTA}: no switch {error.args[0]}") from None


def _mos(name, kind, drain, gate, source, bulk, w, l, finger_w):
    return {"name": name, "kind": kind, "drain": drain, "gate": gate, "source": source, "bulk": bulk,
            "w": float(w), "l": float(l), "finger_w": float(finger_w)}


def _transistor(entry):
    return circuit.Transistor(**{key: entry[key] for key in
                                 ("name", "kind", "drain", "gate", "source", "bulk", "w", "l", "finger_w")})


def spread(device):
    return SPREAD_PCT_UM / 100 / math.sqrt(device.w * device.l)


def analyse(design, corner, devices):
    """Pull-down against latch current, and the edges of the output inverters, at one corner."""
    if corner.vddl is None:
        raise SizingError(f"corner {corner.name} gives no vddl")
    d = {entry["name"]: _transistor(entry) for entry in design["device"]}
    half = corner.vdd / 2

    # PULL-DOWN AGAINST THE CROSS-COUPLED PMOS, BOTH WITH HALF OF VDD ACROSS THEM
    pulldown = devices.drive(d["MD1"], corner, half, corner.vddl)
    latch = devices.drive(d["MX1"], corner, half, corner.vdd)
    ratio = pulldown / latch
    needed = 1 + SIGMAS * math.hypot(spread(d["MD1"]), spread(d["MX1"]))

    # OUTPUT EDGES, C V / I TO HALF OF VDD
    edges = {}
    for net, (nmos, pmos) in {"out": ("MON", "MOP"), "out_b": ("MBN", "MBP")}.items():
        load = design[f"load_{net}_pf"] * 1e-12
        slow = min(devices.drive(d[nmos], corner, half, corner.vdd), devices.drive(d[pmos], corner, half, corner.vdd))
        edges[net] = load * half / (slow * 1e-6) * 1e9

    # X RISING THROUGH ITS LATCH PMOS INTO EVERY GATE ON IT
    cox = pdk.COX_FF_UM2[KIT] * 1e-15
    cx = cox * sum(device.w * device.l for device in d.values() if device.gate == "x")
    x_rise = cx * half / (latch * 1e-6) * 1e9
    return {
        "pulldown_ua": pulldown, "latch_ua": latch, "ratio": ratio, "ratio_needed": needed,
        "out_edge_ns": edges["out"], "out_b_edge_ns": edges["out_b"], "x_rise_ns": x_rise,
    }


def check(analysis):
    for name, figures in analysis.items():
        if figures["ratio"] < figures["ratio_needed"]:
            raise SizingError(f"{name}: pull-down to latch ratio {figures['ratio']:.3g} is under the "
                              f"{figures['ratio_needed']:.3g} that {SIGMAS} sigma of mismatch needs")
        for net in ("out", "out_b"):
            if figures[f"{net}_edge_ns"] > EDGE_NS:
                raise SizingError(f"{name}: the edge at {net} takes {figures[f'{net}_edge_ns']:.3g} ns, over {EDGE_NS:g} ns")


def inverter_units(load_pf, worst, devices, kind, ratio=1):
    """The fewest two-finger units of INVERTER_FINGER that take load_pf to half of vdd within EDGE_NS."""
    for units in range(1, 41):
        w = 2 * INVERTER_FINGER * units * ratio
        device = circuit.Transistor("probe", kind, "d", "g", "s", "b", w, INVERTER_L, INVERTER_FINGER)
        if all(load_pf * 1e-12 * corner.vdd / 2 / (devices.drive(device, corner, corner.vdd / 2, corner.vdd) * 1e-6) * 1e9
               <= EDGE_NS for corner in worst):
            return w
    raise SizingError(f"no {kind} inverter of up to 40 units drives {load_pf:.3g} pF within {EDGE_NS:g} ns")


def design(limits, devices=None):
    devices = devices or Devices()
    all_corners = corners(limits)
    ota = circuit.load(OTA)
    loads = {"out": gate_pf(ota, LOAD_OUT), "out_b": gate_pf(ota, LOAD_OUT_B)}
    widths = {net: (inverter_units(load, all_corners, devices, "nmos"),
                    inverter_units(load, all_corners, devices, "pmos", PMOS_RATIO)) for net, load in loads.items()}
    record = {
        "cell": "level_shifter", "kit": KIT, "ports": PORTS,
        "load_out_pf": round(loads["out"], 4), "load_out_b_pf": round(loads["out_b"], 4),
        "wire_en_ff": WIRING_FF["en"], "wire_en_b_ff": WIRING_FF["en_b"],
        "device": [
            _mos("MIN", INPUT["MIN"][0], "in_b", "in", "vss", "vss", INPUT["MIN"][1], INPUT_L, INPUT["MIN"][2]),
            _mos("MIP", INPUT["MIP"][0], "in_b", "in", "vddl", "vddl", INPUT["MIP"][1], INPUT_L, INPUT["MIP"][2]),
            _mos("MD1", "nmos", "xb", "in", "vss", "vss", *PULLDOWN),
            _mos("MD2", "nmos", "x", "in_b", "vss", "vss", *PULLDOWN),
            _mos("MX1", "pmos", "xb", "x", "vdd", "vdd", *LATCH),
            _mos("MX2", "pmos", "x", "xb", "vdd", "vdd", *LATCH),
            _mos("MON", "nmos", "out", "xb", "vss", "vss", widths["out"][0], INVERTER_L, INVERTER_FINGER),
            _mos("MOP", "pmos", "out", "xb", "vdd", "vdd", widths["out"][1], INVERTER_L, INVERTER_FINGER),
            _mos("MBN", "nmos", "out_b", "x", "vss", "vss", widths["out_b"][0], INVERTER_L, INVERTER_FINGER),
            _mos("MBP", "pmos", "out_b", "x", "vdd", "vdd", widths["out_b"][1], INVERTER_L, INVERTER_FINGER),
            _mos("MSB", "pmos", "vdd", "xb", "vdd", "vdd", *SKEW),
            _mos("MSX", "nmos", "vss", "x", "vss", "vss", *SKEW),
        ],
    }
    analysis = {corner.name: analyse(record, corner, devices) for corner in all_corners}
    check(analysis)
    record["analysis"] = {name: {key: round(value, 4) for key, value in figures.items()}
                          for name, figures in analysis.items()}
    return record


HEADER = """Generated by orogen_analog.sizing from the device tables in src/orogen_analog/tables/; do not edit.
[analysis.CORNER] holds the hand analysis: pull-down and latch currents in uA with half of vdd across
each, their ratio and the ratio that three sigma of mismatch needs, the edges at out and out_b and the
rise of x through its latch PMOS in ns."""
