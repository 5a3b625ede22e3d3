import math
import re

import pytest

from orogen_analog import circuit, pdk
from orogen_analog.sizing import common
from orogen_analog.sizing import ota as sizing

LIMITS = "signoff/ota.limits.toml"


@pytest.fixture(scope="module")
def designs(root):
    return sizing.size(root / LIMITS)


def test_committed_records_are_what_sizing_writes(root, designs):
    for design in designs:
        path = root / "designs" / f"{design['cell']}.toml"
        assert path.read_text() == circuit.dumps(design, sizing.HEADER)


def test_kenh_band_and_iq_margin_at_every_corner(root, designs):
    rlcmfb, _ = designs
    iq_max = sizing.limit(root / LIMITS, "iq", "max")
    assert list(rlcmfb["analysis"]) == [corner.name for corner in common.corners(root / LIMITS)]
    for figures in rlcmfb["analysis"].values():
        assert sizing.KENH_BAND[0] <= figures["kenh"] <= sizing.KENH_BAND[1]
        assert figures["iq_ua"] <= iq_max - sizing.IQ_MARGIN_UA
        assert figures["headroom_v"] >= sizing.HEADROOM_V


def test_conventional_has_diode_loads_and_no_rlcmfb_parts(designs):
    _, conventional = designs
    devices = {device["name"]: device for device in conventional["device"]}
    assert devices["M3"]["gate"] == devices["M3"]["drain"] == "a"
    assert devices["M4"]["gate"] == devices["M4"]["drain"] == "b"
    assert not {"MR1", "MR2", "MC1", "MC2", "MN"} & set(devices)
    assert "resistor" not in conventional


# CHECKS JUST PAST EACH LIMIT
GOOD = {"kenh": 20.0, "headroom_v": 0.5, "iq_ua": 10.0}


@pytest.mark.parametrize("figure, value, message", [
    ("kenh", 13.99, "Kenh"), ("kenh", 30.01, "Kenh"),
    ("headroom_v", 0.099, "headroom|sink"), ("iq_ua", 11.51, "iq"),
])
def test_check_refuses_just_past_each_limit(figure, value, message):
    with pytest.raises(sizing.SizingError, match=message):
        sizing.check({"tt": {**GOOD, figure: value}}, iq_max=12)


@pytest.mark.parametrize("figure, value", [("kenh", 14.0), ("kenh", 30.0), ("headroom_v", 0.1), ("iq_ua", 11.5)])
def test_check_passes_at_each_limit(figure, value):
    sizing.check({"tt": {**GOOD, figure: value}}, iq_max=12)


def test_check_names_the_corner_that_fails():
    analysis = {"tt": GOOD, "ss_2v7_cold": {**GOOD, "headroom_v": 0.05}}
    with pytest.raises(sizing.SizingError, match="ss_2v7_cold"):
        sizing.check(analysis, iq_max=12)


# BAD INPUTS
@pytest.mark.parametrize("case, error, message", [
    ("nokit", pdk.PdkError, "unknown kit 'nokit'"),
    ("negative_current", circuit.CircuitError, "id_ua must be positive"),
    ("zero_current", circuit.CircuitError, "id_ua must be positive"),
    ("missing_length", circuit.CircuitError, "missing l"),
    ("odd_fingers", circuit.CircuitError, "two-finger units"),
    ("resistor_as_transistor", circuit.CircuitError, "is not one of"),
    ("not_toml", circuit.CircuitError, "not TOML"),
    ("stray_port", circuit.CircuitError, "port stray reaches no device"),
])
def test_bad_record_fails_with_its_reason(cases, case, error, message):
    with pytest.raises(error, match=re.escape(message)):
        circuit.load(cases / "circuit" / f"{case}.toml")


def test_base_record_loads(cases):
    assert set(circuit.load(cases / "circuit" / "base.toml").devices) == {"MP", "MN"}


def test_missing_record(tmp_path):
    with pytest.raises(circuit.CircuitError, match="no sizing record"):
        circuit.load(tmp_path / "absent.toml")


@pytest.mark.parametrize("current", [0.0, -1.0])
def test_operating_point_refuses_a_current_that_is_not_positive(current):
    ota = circuit.parse(sizing.rlcmfb_design((4.0, 6.0), 14.0))
    corner = common.Corner("tt", "tt", 3.3, 27)
    with pytest.raises(sizing.SizingError, match="not positive"):
        sizing.Devices().point(ota.devices["M1"], corner, 1.0, current)


def test_untabulated_finger_is_refused():
    ota = circuit.parse(sizing.rlcmfb_design((4.0, 6.0), 14.0))
    odd = circuit.Transistor("MX", "nmos", "a", "b", "c", "vss", 6.0, 3.0, 3.0)
    with pytest.raises(sizing.SizingError, match="no tabulated finger"):
        sizing.Devices().point(odd, common.Corner("tt", "tt", 3.3, 27), 1.0, 1.0)
    assert ota.devices["M1"].fingers == 8


def test_limits_without_corners_fail(tmp_path):
    path = tmp_path / "empty.limits.toml"
    path.write_text('kind = "analog"\n')
    with pytest.raises(sizing.SizingError, match="no corners"):
        sizing.corners(path)


def test_garbled_limits_fail(tmp_path):
    path = tmp_path / "garbled.limits.toml"
    path.write_text("[[corner]\nname = 'tt'\n")
    with pytest.raises(sizing.SizingError, match="not TOML"):
        sizing.corners(path)


# HAND LOOP MODEL
def test_hand_phase_margin_falls_when_rs_is_shorted(root, designs):
    rlcmfb, _ = designs
    ota = circuit.parse(rlcmfb)
    corner = next(c for c in sizing.corners(root / LIMITS) if c.name == sizing.RS_CORNER)
    _, loop = sizing.analyse(ota, corner, sizing.Devices())
    rs = pdk.resistance("sky130", "res_high_po", ota.resistors["RS"].w, ota.resistors["RS"].l, "sheet_high")
    assert sizing.crossing(loop, rs)[1] > 45
    assert sizing.crossing(loop, 0.0)[1] < 30


def _edge_ns(length):
    return math.log(4) * pdk.resistance("sky130", "res_high_po", sizing.RS_W, length, "sheet_high") * sizing.CL_PF / 1e3


def test_rs_is_the_longest_strip_within_the_edge(designs):
    rlcmfb, _ = designs
    length = circuit.parse(rlcmfb).resistors["RS"].l
    assert _edge_ns(length) <= sizing.RS_EDGE_NS < _edge_ns(length + sizing.RS_STEP)



def test_bias_startup_from_the_gates_on_nb(designs):
    """A saturated gate holds about 2/3 of Cox W L plus its overlaps, so C(nb) lies within 0.6 to 0.9
    of Cox over the gate area of MB, MT and MN."""
    rlcmfb, _ = designs
    ota = circuit.parse(rlcmfb)
    area = sum(ota.devices[name].w * ota.devices[name].l for name in ("MB", "MT", "MN"))
    full_pf = pdk.COX_FF_UM2["sky130"] * area / 1e3
    for corner, figures in rlcmfb["analysis"].items():
        assert 0.6 < figures["c_nb_pf"] / full_pf < 0.9, corner
        expected = figures["c_nb_pf"] * 1e-12 * figures["vgs_mb_v"] / (sizing.IREF_UA * 1e-6) * 1e6
        assert figures["startup_us"] == pytest.approx(expected, rel=1e-3), corner
