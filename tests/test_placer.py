import re

import pytest

from orogen_analog import __main__ as cli
from orogen_analog import magic
from orogen_analog.blocks import placer

BAD_FLOORPLANS = [
    ("overlap.toml", "arrays pair_nmos and mirror_pmos_diode overlap"),
    ("route_to_absent_net.toml", "route of net en, which no array has"),
    ("tap_without_net.toml", "route of net b taps mirror_nmos, which has no port on b"),
    ("unrouted.toml", "net d is left unrouted between mirror_nmos and mirror_pmos_diode"),
    ("trunks_meet.toml", "nets t and vo meet on met1 at x = -21.00"),
    ("stubs_meet.toml", "nets vo and d meet on met2 at y = 45.40"),
    ("stub_crosses_array.toml", "route of net b from pair_nmos crosses array mirror_pmos_diode"),
    ("trunk_crosses_array.toml", "trunk of net d crosses array poly_resistor"),
    ("trunk_inside_array.toml", "trunk of net a at x = -5 is not left of pair_nmos"),
    ("not_toml.toml", "not TOML"),
]


@pytest.mark.parametrize("case, message", BAD_FLOORPLANS)
def test_bad_floorplan_names_its_fault(root, cases, tmp_path, case, message):
    with pytest.raises(placer.FloorplanError, match=re.escape(message)):
        placer.place(placer.load(cases / "floorplans" / case, root), tmp_path)


def test_missing_floorplan(root, tmp_path):
    with pytest.raises(placer.FloorplanError, match="no floorplan"):
        placer.load(tmp_path / "absent.toml", root)


def test_bad_floorplan_draws_no_cell(root, cases, tmp_path, monkeypatch):
    # every floorplan is checked before Magic writes any GDS
    (tmp_path / "designs").mkdir()
    for source in (root / "designs").glob("*.toml"):
        (tmp_path / "designs" / source.name).write_text(source.read_text())
    broken = (cases / "floorplans" / "unrouted.toml").read_text()
    (tmp_path / "designs" / "ota_conventional_floorplan.toml").write_text(broken)
    written = []
    monkeypatch.setattr(magic, "run", lambda drawing, name, out: written.append(name))
    with pytest.raises(placer.FloorplanError, match="net d is left unrouted"):
        cli.build_layouts(tmp_path)
    assert written == []


@pytest.mark.parametrize("cell", ["ota_rlcmfb", "ota_conventional"])
def test_a_and_b_paths_are_mirrored(root, tmp_path, cell):
    plan = placer.load(root / "designs" / f"{cell}_floorplan.toml", root)
    placement = placer.place(plan, tmp_path)
    assert placement.lengths["a"] == pytest.approx(placement.lengths["b"], abs=0.01)
    # a and b cross no array; nets that cross them do so at right angles, on the other metal
    assert "b" not in placement.crossings.get("a", set())


@pytest.mark.parametrize("cell", ["ota_rlcmfb", "ota_conventional"])
def test_every_pin_is_labelled_in_the_top_cell(root, tmp_path, cell):
    plan = placer.load(root / "designs" / f"{cell}_floorplan.toml", root)
    drawing = placer.place(plan, tmp_path).drawing
    labels = {text for (text, *_) in drawing.labels}
    assert labels == set(plan.ports)
    assert {layer for (_, layer, *_) in drawing.labels} <= {"metal1", "metal2", "metal3"}
    assert {name for (name, *_) in drawing.instances} == set(plan.arrays)


def test_schematic_lists_the_dummies_of_the_placed_arrays(root):
    plan = placer.load(root / "designs" / "ota_conventional_floorplan.toml", root)
    lines = placer.dummy_lines(plan)
    # mirror_nmos has its nb on ibias in ota_conventional
    assert "XD_mirror_nmos_1_1 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 W=10 L=8" in lines
    assert len(lines) == 8 + 4 + 2
    netlist = (root / "cells" / "ota_conventional.spice").read_text()
    for line in lines:
        assert line in netlist


def test_inner_dummy_sits_between_two_nets(root):
    plan = placer.load(root / "designs" / "ota_rlcmfb_floorplan.toml", root)
    inner = [line for line in placer.dummy_lines(plan) if line.startswith("XD_bias_nmos_1_2 ")]
    assert inner == ["XD_bias_nmos_1_2 vss vss nb vss sky130_fd_pr__nfet_g5v0d10v5 W=10 L=8"]
