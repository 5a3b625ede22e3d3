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


def test_ugf(simulated, hand):
    ratio = simulated["ugf_mhz"][0] / hand["ugf_mhz"]
    assert 0.67 < ratio < 1.5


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
