import re

import pytest

from orogen_analog import benches, circuit, ngspice

LIMITS = {"gain": 50, "ugf": 10, "pm": 45, "slew": 5}
CL_PF = 2.0
IQ_UA = 3.3 / 330e3 * 1e6 + 0.25      # the stand-in's supply resistor and IREF, at tt and 3.3 V


@pytest.fixture(scope="module")
def contexts(root):
    ota = circuit.load(root / "designs" / "ota_rlcmfb.toml")
    conventional = circuit.load(root / "designs" / "ota_conventional.toml")
    return {
        "slew": benches.ota_context(ota),
        "compare": benches.ota_context(ota, reference=conventional),
        "mismatch": benches.ota_context(ota, limits=LIMITS),
    }


def run(contexts, bench, folder, *standins, edit=None):
    deck = benches.render(f"{bench}.sp.j2", contexts[bench])
    if edit:
        deck = edit(deck)
    return ngspice.run(deck, folder, includes=standins)


# UNEQUAL EDGES IN BOTH ORDERS
@pytest.mark.parametrize("standin, rise, fall", [("ota_fast_rise", 12, 4), ("ota_fast_fall", 4, 12)])
def test_slew_deck_takes_the_smaller_rate(contexts, cases, tmp_path, standin, rise, fall):
    found = run(contexts, "slew", tmp_path, cases / f"{standin}.spice")
    assert found["sr_rise"][0] == pytest.approx(rise, rel=0.03)
    assert found["sr_fall"][0] == pytest.approx(fall, rel=0.03)
    assert found["sr_min"][0] == pytest.approx(4, rel=0.03), "sr_min took the larger rate"
    assert found["fom_ls"][0] == pytest.approx(found["sr_min"][0] * CL_PF / (IQ_UA * 3.3), rel=0.01)


@pytest.mark.parametrize("standin", ["ota_fast_rise", "ota_fast_fall"])
def test_compare_ratio_uses_the_smaller_rate(contexts, cases, tmp_path, standin):
    found = run(contexts, "compare", tmp_path, cases / f"{standin}.spice", cases / "conventional_slow.spice")
    assert found["cv_sr_min"][0] == pytest.approx(2, rel=0.05)
    assert found["slew_ratio"][0] == pytest.approx(4 / 2, rel=0.05), "sr_min took the larger rate"


@pytest.mark.parametrize("standin", ["ota_fast_rise", "ota_fast_fall"])
def test_mismatch_sample_fails_on_the_slower_edge(contexts, cases, tmp_path, standin):
    """SR+ = 12 V/us and SR- = 4 V/us (or the reverse) misses the 5 V/us slew row, so the sample fails."""
    found = run(contexts, "mismatch", tmp_path, cases / f"{standin}.spice")
    assert found["sr_min"][0] == pytest.approx(4, rel=0.03)
    assert found["together"][0] == 0, "sr_min took the larger rate"
    assert found["redraw_uv"][0] == 0


def test_mismatch_sample_passes_with_both_edges_fast(contexts, cases, tmp_path):
    standin = tmp_path / "fast.spice"
    standin.write_text((cases / "ota_fast_rise.spice").read_text().replace("-8u)", "-24u)"))
    found = run(contexts, "mismatch", tmp_path / "run", standin)
    assert found["sr_min"][0] == pytest.approx(12, rel=0.03)
    assert found["together"][0] == 1


# A STEP THAT DOES NOT COMPLETE
def test_incomplete_step_still_gives_its_rate(contexts, cases, tmp_path):
    found = run(contexts, "slew", tmp_path, cases / "ota_incomplete.spice")
    assert found["sr_rise"][0] == pytest.approx(2, rel=0.05)
    assert found["sr_fall"][0] == pytest.approx(2, rel=0.05)


# MISSING MEASURE
@pytest.mark.parametrize("bench", ["slew", "mismatch"])
def test_missing_measure_fails_the_run(contexts, cases, tmp_path, bench):
    def drop(deck):
        edited, count = re.subn(r"^meas tran rise_t80 .*$", "", deck, flags=re.M)
        assert count == 1
        return edited
    with pytest.raises(ngspice.SimulationError):
        run(contexts, bench, tmp_path, cases / "ota_fast_rise.spice", edit=drop)
