from dataclasses import replace

import pytest

from orogen_analog import benches, ngspice, record


@pytest.fixture(scope="module")
def mirror(root):
    return record.load(root / "designs" / "mirror_nmos.toml")


def test_committed_deck_is_rendered(root, mirror):
    deck = benches.render("mirror.sp.j2", benches.mirror_context(mirror))
    assert (root / "benches" / "mirror.sp").read_text() == deck


def test_ratio_error_against_hand_calculation(root, tmp_path):
    """At tt the two drain currents of each mirror are read from the operating point and divided here."""
    deck = (root / "benches" / "mirror.sp").read_text()
    found = ngspice.run(deck, tmp_path, includes=[root / "cells" / "mirror_nmos.spice"])
    reference, tail = found["i(vin_nb)"][0], found["i(vout_t)"][0]
    diode, output = found["i(vin_d)"][0], found["i(vout_vo)"][0]

    # bench sources give roughly the sized currents, in the right sense
    assert 0.2e-6 < reference < 0.4e-6
    assert 4e-6 < tail < 8e-6
    assert 2e-6 < diode < 3.5e-6

    hand = [(tail / reference / 20 - 1) * 100, (output / diode - 1) * 100]
    deck_figures = found["ratio_error_pct"]
    assert len(deck_figures) == 2
    for by_hand, by_deck in zip(hand, deck_figures):
        assert abs(by_deck - by_hand) < 0.01
        assert abs(by_deck) < 2


def test_standin_just_past_each_limit(root, cases, tmp_path):
    """41 fingers of MT against 2 of MB, and 40 of M6 against 41 of M5, read +2.5 % and -2.4 %."""
    deck = (root / "benches" / "mirror.sp").read_text()
    found = ngspice.run(deck, tmp_path, includes=[cases / "mirror_standin.spice"])
    tail_error, output_error = found["ratio_error_pct"]
    assert 2.3 < tail_error < 2.7
    assert -2.6 < output_error < -2.2


def test_mirror_without_diode_is_refused(mirror):
    devices = {**mirror.devices, "B": replace(mirror.devices["B"], drain="t")}
    broken = replace(mirror, devices=devices)
    with pytest.raises(record.RecordError, match="not one diode and one output"):
        benches.mirror_context(broken)


def test_mirror_of_two_lengths_is_refused(mirror):
    devices = {**mirror.devices, "T": replace(mirror.devices["T"], l=1.0)}
    with pytest.raises(record.RecordError, match="MB and MT differ in l"):
        benches.mirror_context(replace(mirror, devices=devices))


def test_missing_cell_fails_the_run(root, tmp_path):
    deck = (root / "benches" / "mirror.sp").read_text()
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(deck, tmp_path)


@pytest.mark.parametrize("line", ["ratio_error_pct = abc", "ratio_error_pct = nan", "ratio_error_pct = inf"])
def test_garbled_figure_fails(line):
    with pytest.raises(ngspice.SimulationError, match="ratio_error_pct"):
        ngspice.figures(line)


def test_figures_keep_every_value_in_order():
    text = "ratio_error_pct = 1.5\nnoise\nratio_error_pct = -0.5\n"
    assert ngspice.figures(text) == {"ratio_error_pct": [1.5, -0.5]}
