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
    ("side_strap_crosses.toml", "straps of shifter_pmos_1v8 and shifter_nmos_1v8 meet on met3"),
    ("four_supplies.toml", "supplies are two or three rail nets among the ports"),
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


@pytest.mark.parametrize("cell", ["ota_rlcmfb", "ota_conventional", "level_shifter"])
def test_every_pin_is_labelled_in_the_top_cell(root, tmp_path, cell):
    plan = placer.load(root / "designs" / f"{cell}_floorplan.toml", root)
    drawing = placer.place(plan, tmp_path).drawing
    labels = {text for (text, *_) in drawing.labels}
    assert labels == set(plan.ports)
    assert {layer for (_, layer, *_) in drawing.labels} <= {"metal1", "metal2", "metal3"}
    assert {name for (name, *_) in drawing.instances} == set(plan.arrays)


def test_third_supply_runs_down_the_left_edge(root, tmp_path):
    plan = placer.load(root / "designs" / "level_shifter_floorplan.toml", root)
    drawing = placer.place(plan, tmp_path).drawing
    left = min(array.box[0] for array in plan.arrays.values())
    metal3 = [rect[1:] for rect in drawing.rects if rect[0] == "metal3"]

    def near(first, second):
        return abs(first - second) < 1e-6

    rails = [box for box in metal3 if near(box[0], left) and near(box[3] - box[1], placer.RAIL_WIDTH)]
    side = [box for box in metal3 if near(box[2], left - plan.space)]
    assert len(rails) == 2 and len(side) == 1
    x0, y0, x1, y1 = side[0]
    assert near(x1 - x0, placer.RAIL_WIDTH)
    assert near(y0, min(box[1] for box in rails)) and near(y1, max(box[3] for box in rails))
    labels = {text: (layer, box) for (text, layer, *box) in drawing.labels}
    assert labels["vddl"][0] == "metal3" and near(labels["vddl"][1][0], x0)

    # one strap from the ring of the 1.8 V PMOS to the rail, and none from any other array
    array = plan.arrays["shifter_pmos_1v8"]
    straps = [box for box in metal3 if near(box[0], x0) and near(box[3] - box[1], placer.STRAP_WIDTH)]
    assert len(straps) == 1
    _, sy0, sx1, sy1 = straps[0]
    ring = array.drawing.ring
    assert array.x + ring.outer[0] < sx1 < array.x + ring.inner[0] + placer.VIA2_PAD
    assert array.y + ring.inner[3] < (sy0 + sy1) / 2 < array.y + ring.outer[3]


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


def test_level_shifter_schematic_lists_every_dummy(root):
    plan = placer.load(root / "designs" / "level_shifter_floorplan.toml", root)
    lines = placer.dummy_lines(plan)
    # two a row: one row in each 1.8 V array, three in each thick one
    assert len(lines) == 2 * (1 + 1 + 3 + 3)
    assert "XD_shifter_pmos_1v8_0_1 vddl vddl vddl vddl sky130_fd_pr__pfet_01v8 W=1 L=0.15" in lines
    assert "XD_shifter_nmos_0_1 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 W=5 L=2" in lines
    netlist = (root / "cells" / "level_shifter.spice").read_text()
    for line in lines:
        assert line in netlist


# BLOCKS
BAD_ASSEMBLIES = [
    ("blocks_overlap.toml", "blocks ota_rlcmfb and level_shifter overlap or sit closer than 3 um"),
    ("link_wrong_net.toml", "out_b of level_shifter is not on net en"),
    ("unlinked.toml", "net en_b is left unrouted between ota_rlcmfb and level_shifter"),
    ("links_close.toml", "links of en and en_b come closer than met4.2"),
    ("strap_crosses.toml", "strap of vss from level_shifter crosses block ota_rlcmfb"),
    ("pin_of_absent_block.toml", "pin 'buffer en' is not 'BLOCK PIN' of a placed block"),
    ("schematic_missing.toml", "no schematic at"),
    ("net_left_open.toml", "net en of ota_rlcmfb is neither a pin nor linked"),
]


@pytest.mark.parametrize("case, message", BAD_ASSEMBLIES)
def test_bad_assembly_names_its_fault(root, cases, tmp_path, case, message):
    with pytest.raises(placer.FloorplanError, match=re.escape(message)):
        placer.place_blocks(placer.load_assembly(cases / "assemblies" / case, root), tmp_path)


def test_buffer_pins_rails_and_links(root, tmp_path):
    plan = placer.load_assembly(root / "designs" / "ota_buffer_floorplan.toml", root)
    placement = placer.place_blocks(plan, tmp_path)
    drawing = placement.drawing
    assert [text for (text, *_) in drawing.labels] == list(plan.ports)
    assert {name for (name, *_) in drawing.instances} == {"ota_rlcmfb", "level_shifter"}

    # one vss rail at the OTA's height, reached by one strap down from the shifter's
    ota, shifter = plan.blocks["ota_rlcmfb"], plan.blocks["level_shifter"]
    vss = placement.rails["vss"]
    assert vss[1] == pytest.approx(ota.y + ota.placement.rails["vss"][1])
    assert vss[0] <= shifter.x + shifter.placement.rails["vss"][0]
    straps = [rect[1:] for rect in drawing.rects if rect[0] == "metal3"
              and rect[3] - rect[1] == pytest.approx(placer.STRAP_WIDTH)]
    assert len(straps) == 1
    assert straps[0][1] == pytest.approx(vss[3])
    assert straps[0][3] == pytest.approx(shifter.y + shifter.placement.rails["vss"][1])

    # en and en_b on met4 only, each from the shifter's output to the OTA's pin
    assert set(placement.lengths) == {"en", "en_b"}
    vias = [rect[1:] for rect in drawing.rects if rect[0] == "via3"]
    assert len(vias) == 4
    for cell, port in [("level_shifter", "out"), ("level_shifter", "out_b"), ("ota_rlcmfb", "en"), ("ota_rlcmfb", "en_b")]:
        _, x0, y0, x1, y1 = placer._pin(plan.blocks[cell], port)
        assert any(box[0] < (x0 + x1) / 2 < box[2] and box[1] < (y0 + y1) / 2 < box[3] for box in vias)


def test_subckt_ports_refuses_an_absent_cell(root):
    with pytest.raises(placer.FloorplanError, match="no .subckt ota_nothing"):
        placer.subckt_ports(root / "cells" / "ota_buffer.spice", "ota_nothing")
