import dataclasses
import math

from .. import circuit, pdk
from .common import KIT, Devices, SizingError, corners, limit

BRANCH_UA = 2.5             # per branch, as in the paper's Section 3
CL_PF = 2.0
IREF_UA = 0.25              # counted in the iq row, so kept small (design review R3)
KENH_BAND = (14.0, 30.0)    # design review R10
IQ_MARGIN_UA = 0.5          # design review R3
HEADROOM_V = 0.1            # replica chain sink, design review R2
# MR and MC2 at L = 4 um: the n-well of the triode array is on c, and its capacitance slows the
# settling of c, so the array is kept small (one unit of MR each, doc/ota_rlcmfb.md)
TRIODE_L = 4.0
TRIODE_PAIRS = ((2.0, 2.0), (2.0, 4.0), (2.0, 6.0))    # W of MR and MC2
TRIODE_FINGER = 1.0
REPLICA_FINGER = 1.0
RS_W = 0.69
LOAD = (10.0, 2.0, 5.0)     # W, L and finger of M3, M4, M3P and M4P
MIRROR = (10.0, 1.0, 2.5)   # W, L and finger of M5 and M6
BIAS = (20.0, 8.0, 10.0)    # W, L and finger of MB, MN and the NMOS switches; MT is 20 of MB
RS_STEP = 0.5
RS_LONGEST = 40.0
# ln 4 Rs CL at the high sheet, the 20 % to 80 % edge at vout. It sets follower_bw and fom_ls, and
# the hand margin alone would take a longer strip.
RS_EDGE_NS = 27.0
RS_CORNER = "ss_2v7_cold"
# wiring at a and at b of the layout at commit cfe7be9, 22.10 and 22.93 fF (signoff extract of
# ota_rlcmfb, summed by python -m orogen_analog.wiring), added to the device capacitance there
WIRING_AB_FF = 22.52

RLCMFB_PORTS = ["vdd", "vss", "inp", "inn", "vo", "vout", "ibias", "en", "en_b"]
CONVENTIONAL_PORTS = ["vdd", "vss", "inp", "inn", "vo", "ibias"]


# HAND ANALYSIS
def analyse(ota, corner, devices):
    """Currents, Kenh, gain, GB, pole and zero at one corner, with the paper's relations (Section 2)."""
    d = ota.devices
    vdd = corner.vdd
    cl = ota.cl_pf * 1e-12
    cox = pdk.COX_FF_UM2[ota.kit] * 1e-15

    # TAIL, WITH ITS DRAIN AGAINST THE REFERENCE DIODE
    mb = devices.settled(d["MB"], corner, ota.iref_ua)
    nominal = ota.iref_ua * d["MT"].w / d["MB"].w
    vt = vdd / 2 - devices.point(d["M1"], corner, 1.0, nominal / 2)["vgs"]
    mt = devices.point(d["MT"], corner, vt, nominal)
    tail = nominal * (1 + mt["gds"] * 1e6 / nominal * (vt - mb["vgs"]))
    branch = tail / 2

    # PAIR AND LOADS
    m3 = devices.settled(d["M3"], corner, branch)
    va = vdd - m3["vgs"]
    m1 = devices.point(d["M1"], corner, va - vt, branch)

    # OUTPUT BRANCHES, EACH AGAINST THE DEVICE IT COPIES
    m5 = devices.settled(d["M5"], corner, branch)
    vd = m5["vgs"]
    m4p = devices.point(d["M4P"], corner, vdd - vd, branch)
    i_m4p = branch * (1 + m4p["gds"] * 1e6 / branch * ((vdd - vd) - m3["vgs"]))
    vo = vdd / 2
    m6 = devices.point(d["M6"], corner, vo, i_m4p)
    i_m6 = i_m4p * (1 + m6["gds"] * 1e6 / i_m4p * (vo - vd))
    m3p = devices.point(d["M3P"], corner, vdd - vo, i_m6)
    ro_out = 1 / (m3p["gds"] + m6["gds"])
    ca = m1["cdd"] + m3["cdd"] + m3p["cgg"]
    loop = {
        "gm_pair": m1["gm"], "gm_out": m3p["gm"], "ro_out": ro_out, "cl": cl,
        # the mirror pole at d, and vo loaded by both drains and half of M2's gate in the follower
        "mirror_pole": m5["gm"] / (m5["cgg"] + m6["cgg"] + m5["cdd"] + m4p["cdd"]),
        "cvo": m3p["cdd"] + m6["cdd"] + devices.point(d["M2"], corner, va - vt, branch)["cgg"] / 2,
    }

    figures = {"tail_ua": tail, "gm_pair_us": m1["gm"] * 1e6, "gm_load_us": m3["gm"] * 1e6}
    chain = 0.0
    rs_ohm = 0.0
    if "MR1" in d:
        # REPLICA CHAIN
        chain = ota.iref_ua * d["MN"].w / d["MB"].w
        vsg_mc1 = devices.settled(d["MC1"], corner, chain)["vgs"]
        vsg_mc2 = devices.diode_vgs(d["MC2"], corner, chain)
        vbr = vdd - vsg_mc1 - vsg_mc2

        # TRIODE RESISTORS
        # c sits one load Vsg below vdd where c' sits one MC1 Vsg below it
        vsg_mr = vsg_mc2 + vsg_mc1 - m3["vgs"]
        r = 1 / devices.channel_conductance(d["MR1"], corner, vsg_mr)
        r_node = 1 / (1 / r + m1["gds"] + m3["gds"])
        kenh = m3["gm"] * r_node
        ca += cox * d["MR1"].w * d["MR1"].l / 2     # the channel splits between a and c
        ca += WIRING_AB_FF * 1e-15
        rs = ota.resistors["RS"]
        rs_ohm = pdk.resistance(ota.kit, rs.kind, rs.w, rs.l, {"ss": "sheet_high", "ff": "sheet_low"}.get(corner.process, "sheet"))
        # BIAS START-UP (design review V1)
        # In power-down nb sits at vss, and after the en edge only IREF charges the gates on it.
        c_nb = mb["cgg"] + mt["cgg"] + devices.point(d["MN"], corner, vbr, chain)["cgg"]
        figures.update({"c_nb_pf": c_nb * 1e12, "vgs_mb_v": mb["vgs"],
                        "startup_us": c_nb * mb["vgs"] / (ota.iref_ua * 1e-6) * 1e6})

        figures.update({
            "headroom_v": vbr, "r_kohm": r / 1e3, "kenh": kenh, "rs_kohm": rs_ohm / 1e3,
            "pole_a_mhz": 1 / (2 * math.pi * r_node * ca) / 1e6,
            "zero_mhz": 1 / (2 * math.pi * rs_ohm * cl) / 1e6,
        })
    else:
        # diode loads
        r_node = 1 / (m3["gm"] + m1["gds"] + m3["gds"])
        kenh = m3["gm"] * r_node
    loop.update({"r_node": r_node, "ca": ca})
    ugf, pm = crossing(loop, rs_ohm)
    figures.update({
        "ca_ff": ca * 1e15,
        "iq_ua": ota.iref_ua + tail + i_m4p + i_m6 + chain,
        "gain_db": 20 * math.log10(kenh * m1["gm"] * ro_out),
        "gb_mhz": kenh * m1["gm"] / (2 * math.pi * cl) / 1e6,
        "ugf_mhz": ugf / 1e6,
        "pm_deg": pm,
    })
    return figures, loop


def loop_gain(loop, rs_ohm, frequency):
    """Follower loop gain at vo: the pair into R || ro at a and b, the output devices, one side through the mirror."""
    s = 2j * math.pi * frequency
    za = loop["r_node"] / (1 + s * loop["r_node"] * loop["ca"])
    gm_out = loop["gm_out"] * (1 + 1 / (1 + s / loop["mirror_pole"])) / 2
    load = 1 / (rs_ohm + 1 / (s * loop["cl"]))
    zvo = 1 / (1 / loop["ro_out"] + s * loop["cvo"] + load)
    return loop["gm_pair"] * za * gm_out * zvo


def crossing(loop, rs_ohm):
    """Unity-gain frequency and phase margin, by bisection on a log scale between 1 kHz and 10 GHz."""
    low, high = 1e3, 1e10
    if abs(loop_gain(loop, rs_ohm, low)) < 1 or abs(loop_gain(loop, rs_ohm, high)) > 1:
        raise SizingError("the hand loop gain does not cross unity between 1 kHz and 10 GHz")
    for _ in range(80):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(loop_gain(loop, rs_ohm, middle)) > 1 else (low, middle)
    # phase unwrapped in small steps from 1 kHz, where the loop gain is near its DC value
    previous = loop_gain(loop, rs_ohm, 1e3)
    phase = math.degrees(math.atan2(previous.imag, previous.real))
    for step in range(1, 201):
        value = loop_gain(loop, rs_ohm, 1e3 * (low / 1e3) ** (step / 200))
        phase += math.degrees(math.atan2((value / previous).imag, (value / previous).real))
        previous = value
    return low, 180 + phase


def check(analysis, iq_max):
    """Kenh in its band, the replica sink's headroom and the iq margin, at every corner of the analysis."""
    for name, figures in analysis.items():
        if not KENH_BAND[0] <= figures["kenh"] <= KENH_BAND[1]:
            raise SizingError(f"Kenh {figures['kenh']:.1f} at {name} is outside {KENH_BAND[0]:g} to {KENH_BAND[1]:g}")
        if figures["headroom_v"] < HEADROOM_V:
            raise SizingError(f"the replica chain leaves its sink {figures['headroom_v']:.3f} V at {name}, under {HEADROOM_V} V")
        if figures["iq_ua"] > iq_max - IQ_MARGIN_UA:
            raise SizingError(f"iq {figures['iq_ua']:.2f} uA at {name} leaves less than {IQ_MARGIN_UA} uA to the iq row")


def kenh_low_gain(ota, all_corners, devices, length=0.5):
    """Hand gain at each corner with MR1 and MR2 shortened to length and MC2 as sized (fault kenh_low)."""
    shortened = dict(ota.devices)
    for name in ("MR1", "MR2"):
        shortened[name] = dataclasses.replace(ota.devices[name], l=length)
    ota = dataclasses.replace(ota, devices=shortened)
    return {corner.name: analyse(ota, corner, devices)[0]["gain_db"] for corner in all_corners}


# DESIGN
def _mos(name, kind, drain, gate, source, bulk, w, l, finger_w, id_ua=None):
    entry = {"name": name, "kind": kind, "drain": drain, "gate": gate, "source": source, "bulk": bulk,
             "w": float(w), "l": float(l), "finger_w": float(finger_w)}
    if id_ua is not None:
        entry["id_ua"] = float(id_ua)
    return entry


def core_devices(diode_loads):
    """Devices that both OTAs share; the pair and the NMOS mirror keep the paper's L = 2 Lmin (Section 3)."""
    tail = 2 * BRANCH_UA
    ratio = tail / IREF_UA
    load_gates = ("a", "b") if diode_loads else ("c", "c")
    return [
        # long and wide, because the spread of the 1:20 ratio moves every branch (own row iq_mismatch)
        _mos("MB", "nmos", "nb", "nb", "vss", "vss", *BIAS, IREF_UA),
        _mos("MT", "nmos", "t", "nb", "vss", "vss", BIAS[0] * ratio, *BIAS[1:], tail),
        _mos("M1", "nmos", "a", "inp", "t", "vss", 20, 1, 2.5, BRANCH_UA),
        _mos("M2", "nmos", "b", "inn", "t", "vss", 20, 1, 2.5, BRANCH_UA),
        _mos("M3", "pmos", "a", load_gates[0], "vdd", "vdd", *LOAD, BRANCH_UA),
        _mos("M4", "pmos", "b", load_gates[1], "vdd", "vdd", *LOAD, BRANCH_UA),
        _mos("M3P", "pmos", "vo", "a", "vdd", "vdd", *LOAD, BRANCH_UA),
        _mos("M4P", "pmos", "d", "b", "vdd", "vdd", *LOAD, BRANCH_UA),
        # small, because their gate capacitance at d is a pole of the loop and of the sink current
        _mos("M5", "nmos", "d", "d", "vss", "vss", *MIRROR, BRANCH_UA),
        _mos("M6", "nmos", "vo", "d", "vss", "vss", *MIRROR, BRANCH_UA),
    ]


def rlcmfb_design(triode, rs_l):
    chain_ua = IREF_UA
    triode_w, replica_triode_w = triode
    replica_w = LOAD[0] * chain_ua / BRANCH_UA       # MC1 at the current density of M3, so c' follows c
    devices = core_devices(diode_loads=False) + [
        _mos("MR1", "pmos", "a", "vbr", "c", "c", triode_w, TRIODE_L, TRIODE_FINGER),
        _mos("MR2", "pmos", "b", "vbr", "c", "c", triode_w, TRIODE_L, TRIODE_FINGER),
        _mos("MC1", "pmos", "cr", "cr", "sr", "vdd", replica_w, LOAD[1], replica_w / 2, chain_ua),
        _mos("MC2", "pmos", "vbr", "vbr", "cr", "cr", replica_triode_w, TRIODE_L, REPLICA_FINGER, chain_ua),
        _mos("MN", "nmos", "vbr", "nb", "vss", "vss", *BIAS, chain_ua),

        # POWER-DOWN SWITCHES
        _mos("SIB", "nmos", "ibias", "en", "nb", "vss", *BIAS),
        _mos("SNB", "nmos", "nb", "en_b", "vss", "vss", *BIAS),
        _mos("SVB", "nmos", "vbr", "en_b", "vss", "vss", *BIAS),
        _mos("SD", "nmos", "d", "en_b", "vss", "vss", *BIAS),
        _mos("SCH", "pmos", "sr", "en_b", "vdd", "vdd", 1, 1, 0.5),
        _mos("SC", "pmos", "c", "en", "vdd", "vdd", 1, 1, 0.5),
    ]
    return {
        "cell": "ota_rlcmfb", "kit": KIT, "ports": RLCMFB_PORTS, "iref_ua": IREF_UA, "cl_pf": CL_PF,
        "device": devices,
        "resistor": [{"name": "RS", "kind": "res_high_po", "ends": ["vo", "vout"], "body": "vss",
                      "w": RS_W, "l": float(rs_l)}],
    }


def conventional_design():
    devices = core_devices(diode_loads=True)
    for device in devices:
        if device["name"] == "MB":
            device["drain"] = device["gate"] = "ibias"
        elif device["gate"] == "nb":
            device["gate"] = "ibias"
    return {"cell": "ota_conventional", "kit": KIT, "ports": CONVENTIONAL_PORTS, "iref_ua": IREF_UA,
            "cl_pf": CL_PF, "device": devices}


def _analyse_all(design, all_corners, devices):
    ota = circuit.parse(design, where=design["cell"])
    return {corner.name: analyse(ota, corner, devices)[0] for corner in all_corners}


def size(limits, devices=None):
    """Choose MR and MC2 by Kenh and headroom, then Rs by the hand phase margin; check every corner."""
    devices = devices or Devices()
    all_corners = corners(limits)
    iq_max = limit(limits, "iq", "max")

    # TRIODE RESISTORS AND THEIR REPLICA
    # In weak inversion R follows the MC2 to MR ratio, and a wider pair leaves the chain's sink more
    # headroom. Of the pairs that pass every check, the one with Kenh nearest the middle of its band
    # (on a log scale) is taken, the narrower on a tie.
    centre = math.sqrt(KENH_BAND[0] * KENH_BAND[1])
    ranked = []
    refusals = []
    for pair in TRIODE_PAIRS:
        analysis = _analyse_all(rlcmfb_design(pair, RS_STEP), all_corners, devices)
        try:
            check(analysis, iq_max)
        except SizingError as error:
            refusals.append(f"MR {pair[0]:g} um, MC2 {pair[1]:g} um: {error}")
            continue
        kenh = [figures["kenh"] for figures in analysis.values()]
        ranked.append((round(abs(math.log(math.sqrt(min(kenh) * max(kenh)) / centre)), 3), sum(pair), pair))
    if not ranked:
        raise SizingError("no triode pair fits: " + "; ".join(refusals))
    triode = min(ranked)[2]

    # RS FOR THE BEST HAND PHASE MARGIN AT RS_CORNER, WITHIN THE EDGE
    # The zero 1/(Rs CL) is set against the pole of a, and the mirror pole and vo bound it from above.
    # The edge at vout bounds Rs from above first, because the hand margin peaks at a longer strip.
    worst = next((c for c in all_corners if c.name == RS_CORNER), None)
    if worst is None:
        raise SizingError(f"{limits}: no corner {RS_CORNER}")
    _, loop = analyse(circuit.parse(rlcmfb_design(triode, RS_STEP)), worst, devices)
    lengths = [RS_STEP * step for step in range(1, int(RS_LONGEST / RS_STEP) + 1)
               if math.log(4) * pdk.resistance(KIT, "res_high_po", RS_W, RS_STEP * step, "sheet_high") * CL_PF
               <= RS_EDGE_NS * 1e3]
    margins = [(crossing(loop, pdk.resistance(KIT, "res_high_po", RS_W, length, "sheet_high"))[1], -length)
               for length in lengths]
    rs_l = -max(margins)[1]

    design = rlcmfb_design(triode, rs_l)
    analysis = _analyse_all(design, all_corners, devices)
    check(analysis, iq_max)
    design["analysis"] = {name: {k: round(v, 4) for k, v in f.items()} for name, f in analysis.items()}

    conventional = conventional_design()
    conventional["analysis"] = {name: {k: round(v, 4) for k, v in f.items()}
                                for name, f in _analyse_all(conventional, all_corners, devices).items()}
    return design, conventional


HEADER = """Generated by orogen_analog.sizing from the device tables in src/orogen_analog/tables/; do not edit.
[analysis.CORNER] holds the hand analysis: currents in uA, Kenh, gain in dB, GB, pole and zero in MHz,
the replica chain's sink headroom in V, Ca in fF, and the bias start-up C(nb) Vgs(MB)/IREF in us."""
