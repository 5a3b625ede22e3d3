import pytest

from orogen_analog import circuit, ngspice
from orogen_analog.sizing import level_shifter
from orogen_analog.sizing.common import SizingError

LIMITS = "signoff/level_shifter.limits.toml"
GOOD = {"ratio": 2.0, "ratio_needed": 1.3, "out_edge_ns": 1.0, "out_b_edge_ns": 2.0}


@pytest.fixture(scope="module")
def design(root):
    return level_shifter.design(root / LIMITS)


def test_pull_down_wins_at_every_corner(design):
    assert len(design["analysis"]) == 12
    for figures in design["analysis"].values():
        assert figures["ratio"] >= figures["ratio_needed"] > 1


def test_weakest_corner_is_slow_at_3v6_hot(design):
    """vddl at 1.62 V against the whole of 3.6 V. The kit's sf corner has a fast nfet_g5v0d10v5
    (test_device_tables.py), so the slowest pull-down is at ss and hot."""
    ratios = {name: figures["ratio"] for name, figures in design["analysis"].items()}
    assert min(ratios, key=ratios.get) == "ss_3v6_hot"
    assert ratios["ss_3v6_hot"] < ratios["sf_3v6_cold"]


def test_loads_from_the_ota_switches(design):
    """By hand: SIB is 20/8 um, about 0.47 pF; SNB, SVB and SD are 20/8 um and SCH 1/1 um, about 1.4 pF."""
    assert design["load_out_pf"] == pytest.approx(0.47, rel=0.05)
    assert design["load_out_b_pf"] == pytest.approx(1.41, rel=0.05)


@pytest.mark.parametrize("figure, value, message", [
    ("ratio", 1.299, "ratio"), ("out_edge_ns", level_shifter.EDGE_NS + 0.001, "edge at out"),
    ("out_b_edge_ns", level_shifter.EDGE_NS + 0.001, "edge at out_b"),
])
def test_check_refuses_just_past_each_limit(figure, value, message):
    with pytest.raises(SizingError, match=message):
        level_shifter.check({"sf_3v6_cold": {**GOOD, figure: value}})


@pytest.mark.parametrize("figure, value", [("ratio", 1.3), ("out_edge_ns", level_shifter.EDGE_NS),
                                           ("out_b_edge_ns", level_shifter.EDGE_NS)])
def test_check_passes_at_each_limit(figure, value):
    level_shifter.check({"sf_3v6_cold": {**GOOD, figure: value}})


def test_corner_without_vddl_is_refused(root, design):
    corner = level_shifter.corners(root / "signoff/ota.limits.toml")[0]
    with pytest.raises(SizingError, match="gives no vddl"):
        level_shifter.analyse(design, corner, level_shifter.Devices())


# DC SIMULATION OF THE TWO CURRENTS AT THE WEAKEST CORNER
CURRENTS = """* level shifter pull-down and latch PMOS, each with half of vdd across it
vdd vdd 0 3.6
vddl gl 0 1.62
vhalf half 0 1.8
vmd half dn 0
xmd dn gl 0 0 {nmos} W={md_finger} L={md_l} m={md_fingers}
vmx half dp 0
xmx dp 0 vdd vdd {pmos} W={mx_finger} L={mx_l} m={mx_fingers}
.control
op
let md_ua = i(vmd) * 1e6
let mx_ua = -i(vmx) * 1e6
print md_ua mx_ua
.endc
.end
"""


def test_currents_against_a_dc_simulation_at_sf_3v6_cold(design, tmp_path):
    """Kit devices at the hand's bias; a factor of 2 in either current leaves the band."""
    devices = {entry["name"]: entry for entry in design["device"]}
    md, mx = devices["MD1"], devices["MX1"]
    deck = CURRENTS.format(nmos=circuit.pdk.device_model("sky130", "nmos"), pmos=circuit.pdk.device_model("sky130", "pmos"),
                           md_finger=md["finger_w"], md_l=md["l"], md_fingers=round(md["w"] / md["finger_w"]),
                           mx_finger=mx["finger_w"], mx_l=mx["l"], mx_fingers=round(mx["w"] / mx["finger_w"]))
    found = ngspice.run(deck, tmp_path, corner="sf", vdd=3.6, temp=-40)
    hand = design["analysis"]["sf_3v6_cold"]
    assert 0.67 < found["md_ua"][0] / hand["pulldown_ua"] < 1.5
    assert 0.67 < found["mx_ua"][0] / hand["latch_ua"] < 1.5
    assert 0.67 < (found["md_ua"][0] / found["mx_ua"][0]) / hand["ratio"] < 1.5


def test_committed_record_is_what_sizing_writes(root, design):
    path = root / "designs" / "level_shifter.toml"
    assert path.read_text() == circuit.dumps(design, level_shifter.HEADER)


def test_delay_against_the_hand_edges_at_tt(root, design, tmp_path):
    """The slow edges go through a latch PMOS charging the gates on x, then through the inverter on x."""
    deck = (root / "benches" / "switching.sp").read_text().replace(".control", ".param vddl=1.8\n.control", 1)
    found = ngspice.run(deck, tmp_path, timeout=600, includes=[root / "cells" / "level_shifter.spice"])
    hand = design["analysis"]["tt"]
    assert found["polarity_ok"][0] == 1
    assert 0.5 < found["delay_ns"][0] / (hand["x_rise_ns"] + hand["out_b_edge_ns"]) < 2
