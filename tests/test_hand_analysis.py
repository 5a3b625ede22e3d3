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
