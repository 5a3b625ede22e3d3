import math
from dataclasses import replace

import pytest

from orogen_analog import benches, circuit, ngspice, pdk, record
from orogen_analog.primitives import poly_resistor


@pytest.fixture(scope="module")
def ota(root):
    return circuit.load(root / "designs" / "ota_rlcmfb.toml")


@pytest.fixture(scope="module")
def pair(root):
    return record.load(root / "designs" / "pair_nmos.toml")


@pytest.fixture(scope="module")
def strips(root):
    return poly_resistor.load(root / "designs" / "poly_resistor.toml")


@pytest.fixture(scope="module")
def triode(root):
    return record.load(root / "designs" / "triode_resistor.toml")


def simulate(root, bench, cell, folder):
    return ngspice.run((root / "benches" / f"{bench}.sp").read_text(), folder, includes=[cell])


# COMMITTED DECKS
def test_committed_decks_are_rendered(root, ota, pair, strips, triode):
    rendered = {
        "pair": benches.render("pair.sp.j2", benches.pair_context(pair, ota)),
        "poly_resistor": benches.render("poly_resistor.sp.j2", benches.poly_context(strips)),
        "triode": benches.render("triode.sp.j2", benches.triode_context(triode, ota)),
    }
    for name, deck in rendered.items():
        assert (root / "benches" / f"{name}.sp").read_text() == deck, name


# POLY RESISTOR
def test_poly_resistance_against_sheet_and_head(root, tmp_path, strips):
    """At tt: one head of 345.8 ohm um over w + 0.156 um, and 325 ohm/sq over l + 0.247 um by w."""
    hand = 345.8 / (0.69 + 0.1558) + 325.0 * (17.0 + 0.247) / 0.69
    assert (strips.w, strips.l, strips.strips) == (0.69, 17.0, 1)
    found = simulate(root, "poly_resistor", root / "cells" / "poly_resistor.spice", tmp_path)
    assert abs(found["r_ohm"][0] / hand - 1) < 0.03
    assert abs(found["error_pct"][0]) < 3


@pytest.mark.parametrize("case, low, high", [("poly_standin_high.spice", 30.5, 31.5), ("poly_standin_low.spice", -31.5, -30.5)])
def test_poly_standin_just_past_each_limit(root, cases, tmp_path, case, low, high):
    found = simulate(root, "poly_resistor", cases / case, tmp_path)
    assert low < found["error_pct"][0] < high


def test_strips_in_series_and_parallel(strips):
    one = pdk.resistance(strips.kit, strips.kind, strips.w, strips.l)
    assert math.isclose(replace(strips, strips=3).ohms, 3 * one)
    assert math.isclose(replace(strips, strips=2, connect="parallel").ohms, one / 2)


# TRIODE
def test_triode_against_hand_analysis(root, tmp_path, ota):
    """Both devices at tt against the r of the sizing code's hand analysis, well inside a factor of 2."""
    found = simulate(root, "triode", root / "cells" / "triode_resistor.spice", tmp_path)
    hand = ota.analysis["tt"]["r_kohm"]
    assert len(found["r_kohm"]) == 2
    for value in found["r_kohm"]:
        assert 0.75 < value / hand < 1.33
    # the chain leaves vbr about two Vsg below vdd, with MR's source one Vsg below it
    assert 0.5 < found["vc_v"][0] - found["vbr_v"][0] < 1.5


def test_triode_bench_needs_the_chain(triode, ota):
    devices = {name: device for name, device in ota.devices.items() if name != "MC2"}
    with pytest.raises(record.RecordError, match="not one diode on vbr"):
        benches.triode_context(triode, replace(ota, devices=devices))


# PAIR
def test_matched_pair_has_no_offset(root, tmp_path):
    found = simulate(root, "pair", root / "cells" / "pair_nmos.spice", tmp_path)
    assert abs(found["offset_mv"][0]) < 0.05


@pytest.mark.parametrize("case, sense", [("pair_strong_inp.spice", -1), ("pair_strong_inn.spice", 1)])
def test_pair_offset_sense_and_size(root, cases, tmp_path, ota, case, sense):
    """One more finger of nine on one side: about ln(9/8) over gm/Id of the pair at tt, against that side."""
    gm_over_id = ota.analysis["tt"]["gm_pair_us"] / (ota.analysis["tt"]["tail_ua"] / 2)
    hand = sense * math.log(9 / 8) / gm_over_id * 1000
    found = simulate(root, "pair", cases / case, tmp_path)
    assert 0.7 < found["offset_mv"][0] / hand < 1.4


def test_pair_of_three_is_refused(pair, ota):
    devices = {**pair.devices, "C": replace(pair.devices["A"], code="C", name="M7")}
    with pytest.raises(record.RecordError, match="holds two devices, not 3"):
        benches.pair_context(replace(pair, devices=devices), ota)


@pytest.mark.parametrize("bench", ["pair", "poly_resistor", "triode"])
def test_missing_cell_fails_the_run(root, tmp_path, bench):
    with pytest.raises(ngspice.SimulationError):
        ngspice.run((root / "benches" / f"{bench}.sp").read_text(), tmp_path)


def test_figure_named_error_is_no_ngspice_error(tmp_path):
    deck = "* figure whose name starts with error\nvx x 0 1\nrx x 0 1k\n.control\nop\nlet error_pct = v(x)\nprint error_pct\n.endc\n.end\n"
    assert ngspice.run(deck, tmp_path)["error_pct"] == [1.0]
