import math

import pytest

from orogen_analog import circuit, ngspice


@pytest.fixture(scope="module")
def simulated(root, tmp_path_factory):
    deck = (root / "benches" / "openloop.sp").read_text()
    return ngspice.run(deck, tmp_path_factory.mktemp("openloop"), includes=[root / "cells" / "ota_rlcmfb.spice"])


@pytest.fixture(scope="module")
def hand(root):
    return circuit.load(root / "designs" / "ota_rlcmfb.toml").analysis["tt"]


def test_iq(simulated, hand):
    assert simulated["iq_ua"][0] == pytest.approx(hand["iq_ua"], rel=0.1)


def test_gain(simulated, hand):
    """A factor of 2 in Kenh, gm or ro is 6 dB."""
    assert abs(simulated["gain_db"][0] - hand["gain_db"]) < 3


def test_zero(simulated, hand):
    """The zero 1/(2 pi Rs CL), read where vout falls 3 dB below vo."""
    assert simulated["zero_mhz"][0] == pytest.approx(hand["zero_mhz"], rel=0.1)


def test_paper_gb_is_above_the_simulated_ugf(simulated, hand):
    """With the poles of a and b below the UGF, GB = Kenh gm / (2 pi CL) overstates it; the sense must hold."""
    assert hand["gb_mhz"] > simulated["ugf_mhz"][0]


# CONVENTIONAL OTA, FROM THE COMPARE BENCH
@pytest.fixture(scope="module")
def compared(root, tmp_path_factory):
    deck = (root / "benches" / "compare.sp").read_text()
    cells = [root / "cells" / "ota_rlcmfb.spice", root / "cells" / "ota_conventional.spice"]
    return {name: values[0] for name, values in
            ngspice.run(deck, tmp_path_factory.mktemp("compare"), includes=cells).items()}


@pytest.fixture(scope="module")
def conventional(root):
    return circuit.load(root / "designs" / "ota_conventional.toml").analysis["tt"]


def test_conventional_phase_margin(compared, conventional):
    """Diode loads put the poles of a and b far above the UGF, so the margin is near 90 degrees."""
    assert abs(compared["cv_pm_deg"] - conventional["pm_deg"]) < 10


def test_conventional_iq(compared, conventional):
    assert compared["cv_iq_ua"] == pytest.approx(conventional["iq_ua"], rel=0.1)


def test_conventional_output_currents(compared, conventional):
    """Slewing, the conventional OTA sinks the tail current through the mirror; sourcing, the step's
    feedthrough adds a spike of about 2 ns to the same current, so the peak lies between one and three tails."""
    tail = conventional["tail_ua"]
    assert compared["cv_iout_neg_ua"] == pytest.approx(tail, rel=0.25)
    assert tail < compared["cv_iout_pos_ua"] < 3 * tail


def test_conventional_figures_of_merit(compared):
    power = compared["cv_iq_ua"] * 3.3
    assert compared["cv_fom_ss"] == pytest.approx(compared["cv_ugf"] / 1e6 * 2 / power, rel=1e-3)
    assert compared["cv_fom_ls"] == pytest.approx(compared["cv_sr_min"] * 2 / power, rel=1e-3)


# UGF, POLE OF A AND B AND THE EDGES AT VOUT, AFTER EXTRACTION
# The hand analysis counts the extracted wiring at a and b (sizing.ota.WIRING_AB_FF), so these are held
# against the extracted netlist rather than the schematic.
POLE_PROBE = """* a and b move in opposite senses with c still, so their difference falls 3 dB at the pole of a and b
let ab = db(v(xdut.a) - v(xdut.b))
meas ac ab_low find ab at=1
let ab_corner = ab_low - 3.0103
meas ac pole_ab when ab=$&ab_corner
let pole_ab_mhz = pole_ab / 1e6
print pole_ab_mhz
"""


@pytest.fixture(scope="module")
def extracted_tt(root, extracted, tmp_path_factory):
    openloop = (root / "benches" / "openloop.sp").read_text().replace(".endc", POLE_PROBE + ".endc")
    slew = (root / "benches" / "slew.sp").read_text()
    found = {}
    for name, deck in (("openloop", openloop), ("slew", slew)):
        values = ngspice.run(deck, tmp_path_factory.mktemp(name), timeout=1200, includes=[extracted])
        found.update({key: value[0] for key, value in values.items()})
    return found


def test_ugf(extracted_tt, hand):
    """The hand UGF counts the extracted wiring at a and b, which the schematic lacks."""
    ratio = extracted_tt["ugf_mhz"] / hand["ugf_mhz"]
    assert 0.67 < ratio < 1.5


def test_pole_of_a_and_b(extracted_tt, hand):
    """R at a over the device, junction and wiring capacitance; the hand model leaves the junctions out."""
    ratio = extracted_tt["pole_ab_mhz"] / hand["pole_a_mhz"]
    assert 0.67 < ratio < 1.5


def test_edges_at_vout_follow_rs_and_cl(extracted_tt, hand):
    """20 % to 80 % of a step through Rs into CL takes ln 4 Rs CL, so the rate at vout can reach
    0.6 of 0.4 V in that time and no more."""
    bound = 0.6 * 0.4 / (math.log(4) * hand["rs_kohm"] * 1e3 * 2e-12) / 1e6
    ratio = extracted_tt["sr_min"] / bound
    assert 0.67 < ratio < 1.1
