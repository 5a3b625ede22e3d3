import re
import shutil

import klayout.db as db
import pytest

from orogen_analog import __main__ as cli
from orogen_analog import magic, pdk, record
from orogen_analog.magic import LayoutError
from orogen_analog.primitives import mos_array, poly_resistor

BAD_RECORDS = [
    ("pattern_lowercase.toml", "garbled pattern 'DAbBAD'"),
    ("pattern_no_dummies.toml", "garbled pattern 'ABBA'"),
    ("pattern_double_dummy.toml", "garbled pattern 'DABDDBAD'"),
    ("pattern_seven_rows.toml", "one to 6 rows, not 7"),
    ("pattern_unknown_device.toml", "names device C"),
    ("unknown_net.toml", "unknown net 'x'"),
    ("wider_than_row.toml", "wider than its row of 4 um"),
    ("zero_width.toml", "w must be positive"),
    ("missing_length.toml", "missing l"),
    ("not_toml.toml", "not TOML"),
    ("row_device_in_two_sizes.toml", "(MT) is placed in rows 0 and 1, which differ in l or finger_w"),
    ("row_missing_length.toml", "row 1 (DEFFED): missing l, neither in the row nor as a top-level default"),
    ("row_short_length.toml", "row 1 (DEFFED): l = 0.4 um is shorter than rule poly.1b"),
    ("row_unknown_key.toml", "row 1: unknown key 'L'"),
    ("row_wider_than_row.toml", "(M5) needs 5 um a finger, wider than its row of 2.5 um"),
    ("rows_given_twice.toml", "as rows or as [[row]] tables, not both"),
    ("resistor_array.toml", "an array holds one of nmos, pmos, nmos_1v8, pmos_1v8, not res_high_po"),
]


@pytest.mark.parametrize("case, message", BAD_RECORDS)
def test_bad_record_names_its_fault(cases, case, message):
    with pytest.raises(record.RecordError, match=re.escape(message)):
        record.load(cases / case)


def test_missing_record(tmp_path):
    with pytest.raises(record.RecordError, match="no sizing record"):
        record.load(tmp_path / "absent.toml")


def test_nokit_fails(cases):
    with pytest.raises(pdk.PdkError, match="unknown kit 'nokit'"):
        record.load(cases / "nokit.toml")
    with pytest.raises(pdk.PdkError, match="nokit"):
        pdk.rules("nokit")
    with pytest.raises(pdk.PdkError, match="nokit"):
        pdk.device_model("nokit", "nmos")


def test_missing_rule_names_the_rule(root):
    array = record.load(root / "designs" / "pair_nmos.toml")
    rules = pdk.rules(array.kit)
    del rules.values["licon.7"]
    with pytest.raises(pdk.PdkError, match="rule licon.7"):
        mos_array.draw(array, rules)


def test_shared_strip_with_two_sources(root):
    text = (root / "designs" / "pair_nmos.toml").read_text()
    data = record.tomllib.loads(text)
    data["devices"]["B"]["source"] = "vss"
    array = record.parse(data)
    with pytest.raises(LayoutError, match="puts t and vss on one strip"):
        mos_array.draw(array, pdk.rules(array.kit))


@pytest.mark.parametrize("change, message", [
    ({"exits": {"a": "up"}}, "exit of a is 'up', not left or right"),
    ({"exits": {"x": "left"}}, "exit given for 'x', which is not a port off the ring"),
    ({"exits": {"vss": "left"}}, "exit given for 'vss', which is not a port off the ring"),
    ({"exits": "left"}, "exits must be a table of port = side"),
])
def test_bad_exit_is_refused(root, change, message):
    data = record.tomllib.loads((root / "designs" / "pair_nmos.toml").read_text())
    data.update(change)
    with pytest.raises(record.RecordError, match=re.escape(message)):
        record.parse(data)


def test_bad_row_alignment_is_refused(root):
    data = record.tomllib.loads((root / "designs" / "mirror_nmos.toml").read_text())
    data["row"][1]["align"] = "middle"
    with pytest.raises(record.RecordError, match="align is left, centre or right, not 'middle'"):
        record.parse(data)


def test_aligned_row_and_exits_shorten_the_tracks(root):
    # M5 and M6 sit at the left end of mirror_nmos, so d and vo end near it instead of running 140 um
    array = record.load(root / "designs" / "mirror_nmos.toml")
    drawing = mos_array.draw(array, pdk.rules(array.kit))
    left = min(x0 for tracks in drawing.tracks.values() for (_, x0, _) in tracks)
    for net in ("d", "vo"):
        for _, x0, x1 in drawing.tracks[net]:
            assert x0 == pytest.approx(left, abs=1.0) and x1 - x0 < 20, net
    assert all(x1 - x0 > 100 for (_, x0, x1) in drawing.tracks["t"])


def test_inner_dummy_between_one_net_is_refused(cases):
    array = record.load(cases / "pattern_inner_dummy.toml")
    with pytest.raises(LayoutError, match="inner dummy between two strips of t"):
        mos_array.draw(array, pdk.rules(array.kit))


def test_inner_dummy_between_two_nets(root):
    array = record.load(root / "designs" / "bias_nmos.toml")
    drawing = mos_array.draw(array, pdk.rules(array.kit))
    # row 1 is SNB, the inner dummy and SIB: the dummy's gate reaches the ring by a track of its own
    assert len([r for r in drawing.rects if r[0] == "mvnmos"]) == 6 + 2 + 4 + 3
    netlist = cli.netlist.array_netlist(array, "designs/bias_nmos.toml")
    assert "XMD1_2 vss vss nb vss sky130_fd_pr__nfet_g5v0d10v5 W=10 L=8" in netlist


def test_pair_has_dummies_at_both_ends(root):
    array = record.load(root / "designs" / "pair_nmos.toml")
    drawing = mos_array.draw(array, pdk.rules(array.kit))
    gates = sorted((r for r in drawing.rects if r[0] == "mvnmos"), key=lambda r: (r[2], r[1]))
    assert len(gates) == 2 * (16 // 2 + 2)
    # each row: a dummy finger, eight device fingers, a dummy finger
    bottom = [r for r in gates if r[2] == gates[0][2]]
    assert len(bottom) == 10
    rules = pdk.rules(array.kit)
    height = rules["licon.1"] + 2 * rules["li.5"]
    ties = [r for r in drawing.rects if r[0] == "locali" and r[3] - r[1] > 1.0 and abs(r[4] - r[2] - height) < 1e-6]
    assert len(ties) == 4


def test_top_level_sizes_are_the_default_of_each_row(root):
    data = record.tomllib.loads((root / "designs" / "mirror_nmos.toml").read_text())
    del data["row"][3]["l"]
    data["l"] = 1.5
    array = record.parse(data)
    assert [row.l for row in array.rows] == [8.0, 8.0, 8.0, 1.5]
    assert array.device_at("E").l == 1.5
    assert array.device_at("T").l == 8.0


def test_mirror_rows_are_drawn_at_their_own_sizes(root):
    array = record.load(root / "designs" / "mirror_nmos.toml")
    drawing = mos_array.draw(array, pdk.rules(array.kit))
    gates = [r for r in drawing.rects if r[0] == "mvnmos"]
    bottoms = sorted({r[2] for r in gates})
    rows = [[r for r in gates if r[2] == bottom] for bottom in bottoms]
    # a dummy finger at each end and two fingers a unit
    assert [len(row) for row in rows] == [2 + 2 * 7, 2 + 2 * 7, 2 + 2 * 7, 2 + 2 * 4]
    for row, (length, width) in zip(rows, [(8.0, 10.0)] * 3 + [(1.0, 2.5)]):
        assert {round(r[3] - r[1], 6) for r in row} == {length}
        assert {round(r[4] - r[2], 6) for r in row} == {width}
    for lower, upper in zip(rows, rows[1:]):
        assert min(r[2] for r in upper) > max(r[4] for r in lower)
    # the three rows of MB and MT lie at one pitch
    assert bottoms[1] - bottoms[0] == pytest.approx(bottoms[2] - bottoms[1], abs=1e-6)
    # each strip contact lies within the diffusion of its own row
    contacts = [r for r in drawing.rects if r[0] == "mvndc"]
    for row in rows:
        y0, y1 = row[0][2], row[0][4]
        inside = [r for r in contacts if y0 < r[2] and r[4] < y1]
        assert len(inside) == len(row) + 1
    assert len(contacts) == sum(len(row) + 1 for row in rows)


def _mirror_with_rows(root, patterns):
    data = record.tomllib.loads((root / "designs" / "mirror_nmos.toml").read_text())
    for table, pattern in zip(data["row"][:3], patterns):
        table["pattern"] = pattern
    return record.parse(data)


@pytest.mark.parametrize("patterns, device", [
    (["DTTTTTTTD", "DTTBTTTTD", "DTTTTTTTD"], "MB"),            # MB one unit left of the middle
    (["DTTTTTTTTD", "DTTTBTTTD", "DTTTTTTD"], "MT"),           # eight units above MB and six below
])
def test_common_centroid_off_centre_is_refused(root, patterns, device):
    array = _mirror_with_rows(root, patterns)
    with pytest.raises(LayoutError, match=f"the units of {device} are centred"):
        mos_array.draw(array, pdk.rules(array.kit))


def test_common_centroid_in_both_orders_is_drawn(root):
    # MT's rows swapped top for bottom keep the centroid
    array = _mirror_with_rows(root, ["DTTTTTTTD", "DTTTBTTTD", "DTTTTTTTD"][::-1])
    mos_array.draw(array, pdk.rules(array.kit))


@pytest.mark.parametrize("centroid, message", [
    (["X"], "centroid names device 'X', which is not in the record"),
    (["B", "B"], "centroid names a device twice"),
    ("BT", "centroid must be a list of device codes"),
])
def test_bad_centroid_is_refused(root, centroid, message):
    data = record.tomllib.loads((root / "designs" / "mirror_nmos.toml").read_text())
    data["centroid"] = centroid
    with pytest.raises(record.RecordError, match=re.escape(message)):
        record.parse(data)


def test_bad_record_draws_nothing(tmp_path, root, cases):
    (tmp_path / "designs").mkdir()
    shutil.copy(cases / "pattern_lowercase.toml", tmp_path / "designs" / "pair_nmos.toml")
    shutil.copy(root / "designs" / "mirror_nmos.toml", tmp_path / "designs" / "mirror_nmos.toml")
    assert cli.main(["layouts", "--root", str(tmp_path)]) == 1
    assert not list(tmp_path.glob("build/gds/*.gds"))


def test_margin_under_its_rule_is_refused(root):
    array = record.load(root / "designs" / "pair_nmos.toml")
    rules = pdk.rules(array.kit)
    rules.values["licon.11"] = 0.2
    with pytest.raises(LayoutError, match="under rule licon.11"):
        mos_array.draw(array, rules)


def test_missing_kit_files_fail(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(pdk.PdkError, match="PDK_ROOT is not set"):
        pdk.kit_file("libs.tech/magic/sky130A.magicrc", "Magic start-up file")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(pdk.PdkError, match="no Magic start-up file"):
        pdk.kit_file("libs.tech/magic/sky130A.magicrc", "Magic start-up file")


def test_unknown_layer_is_refused_before_magic(root):
    drawing = magic.Drawing(pdk.rules("sky130"))
    with pytest.raises(LayoutError, match="'mvnfoo'"):
        drawing.rect("mvnfoo", 0, 0, 1, 1)


def test_magic_complaint_leaves_no_gds(monkeypatch, tmp_path):
    monkeypatch.setattr(magic, "MAGIC_LAYERS", magic.MAGIC_LAYERS | {"mvnfoo"})
    drawing = magic.Drawing(pdk.rules("sky130"))
    drawing.rect("poly", 0, 0, 1, 1)
    drawing.rect("mvnfoo", 0, 0, 1, 1)
    with pytest.raises(LayoutError, match="Unrecognized layer"):
        magic.run(drawing, "broken", tmp_path)
    assert not (tmp_path / "broken.gds").exists()


# POLY RESISTOR
@pytest.fixture
def strips_data(root):
    return record.tomllib.loads((root / "designs" / "poly_resistor.toml").read_text())


@pytest.mark.parametrize("change, message", [
    ({"w": 0.5}, "w = 0.5 um is not one of the widths of res_high_po"),
    ({"ring": "vo"}, "the ring net vo is also an end"),
    ({"ends": ["vo", "vo"]}, "ends names two different nets"),
    ({"ends": ["vo", "x"]}, "x is not among the ports"),
    ({"strips": 0}, "strips must be at least 1"),
    ({"connect": "bridge"}, "connect is series or parallel, not 'bridge'"),
    ({"l": 0.1}, "leaves no body to draw"),
    ({"pitch": 1.0}, "unknown key 'pitch'"),
    ({"kind": "nmos"}, "nmos of kit sky130 is not a resistor"),
])
def test_bad_resistor_record_names_its_fault(strips_data, change, message):
    with pytest.raises((record.RecordError, pdk.PdkError), match=re.escape(message)):
        poly_resistor.parse({**strips_data, **change})


def test_resistor_record_without_w(strips_data):
    del strips_data["w"]
    with pytest.raises(record.RecordError, match="missing w"):
        poly_resistor.parse(strips_data)


def test_resistor_of_nokit(strips_data):
    with pytest.raises(pdk.PdkError, match="unknown kit 'nokit'"):
        poly_resistor.parse({**strips_data, "kit": "nokit"})


@pytest.mark.parametrize("count, connect, links", [(1, "series", 0), (3, "series", 2), (3, "parallel", 2)])
def test_strips_dummies_and_links(strips_data, count, connect, links):
    strips = poly_resistor.parse({**strips_data, "strips": count, "connect": connect})
    drawing = poly_resistor.draw(strips, pdk.rules(strips.kit))
    bodies = [r for r in drawing.rects if r[0] == "xhrpoly"]
    assert len(bodies) == count + 2
    assert {round(r[4] - r[2], 6) for r in bodies} == {round(strips_data["l"] - poly_resistor.EXTRACTED_EXTRA, 6)}
    # a link or a dummy tie is met1 wider than one strip
    wide = [r for r in drawing.rects if r[0] == "metal1" and r[3] - r[1] > strips.w + 0.1 and r[4] - r[2] == poly_resistor.HEAD]
    assert len(wide) == links + 4
    labels = {label[0] for label in drawing.labels}
    assert labels == {"vo", "vout", "vss"}


def test_strips_netlist_turns_at_alternate_ends(strips_data):
    strips = poly_resistor.parse({**strips_data, "strips": 3})
    lines = [line for line in poly_resistor.netlist(strips, "case").splitlines() if line.startswith("XRS_")]
    assert [line.split()[1:3] for line in lines] == [["vo", "rs_1"], ["rs_2", "rs_1"], ["rs_2", "vout"]]


@pytest.mark.parametrize("cell, tracks", [
    ("pair_nmos", ["a", "t", "b"]),
    ("mirror_pmos", ["vo", "a", "vdd", "b", "d"]),
])
def test_source_track_separates_the_drains(root, cell, tracks):
    array = record.load(root / "designs" / f"{cell}.toml")
    rules = pdk.rules(array.kit)
    strip = rules.snap(rules["licon.1"] + 2 * mos_array.CONTACT_GAP)
    row = mos_array._row(array, array.rows[0].pattern, array.rows[0].l, strip, rules.snap)
    assert mos_array._strip_tracks(array, row) == tracks


def test_triode_rows_keep_c_between_a_and_b(root):
    # MR1 and MR2 sit in rows of their own, and the tracks of c run between their drains
    array = record.load(root / "designs" / "triode_resistor.toml")
    drawing = mos_array.draw(array, pdk.rules(array.kit))
    order = [net for _, net in sorted((y, net) for net, tracks in drawing.tracks.items()
                                      for (y, _, _) in tracks if net in ("a", "b", "c"))]
    assert order == ["a", "c", "c", "b"]


def test_resistor_margin_under_its_rule_is_refused(strips_data):
    strips = poly_resistor.parse(strips_data)
    rules = pdk.rules(strips.kit)
    rules.values["poly.9"] = 2.0
    with pytest.raises(LayoutError, match="under rule poly.9"):
        poly_resistor.draw(strips, rules)


def test_tap_strip_joins_the_ring_between_rows(root):
    array = record.load(root / "designs" / "mirror_nmos.toml")
    drawing = mos_array.draw(array, pdk.rules(array.kit))
    ring = drawing.ring
    strips = [r for r in drawing.rects if r[0] == "mvpsubdiff" and r[4] - r[2] < 1.0 and r[3] - r[1] > 100
              and ring.inner[1] < r[2] and r[4] < ring.inner[3]]
    # one strip, in the gate region between the second and the third row of MT, reaching the ring at both ends
    assert len(strips) == 1
    _, x0, y0, x1, y1 = strips[0]
    assert (x0, x1) == (ring.inner[0], ring.inner[2])
    gates = [r for r in drawing.rects if r[0] == "mvnmos"]
    assert sum(1 for r in gates if r[4] < y0) == 2 * (2 + 2 * 7)
    assert sum(1 for r in gates if r[2] > y1) == 2 + 2 * 7 + 2 + 2 * 4
    # the arrays of one or two rows have none
    pair = record.load(root / "designs" / "pair_nmos.toml")
    drawn = mos_array.draw(pair, pdk.rules(pair.kit))
    assert not [r for r in drawn.rects if r[0] == "mvpsubdiff" and drawn.ring.inner[1] < r[2] and r[4] < drawn.ring.inner[3]]


def test_gate_region_without_room_for_a_tap_strip_is_refused(root, monkeypatch):
    # the gate region between the rows of MT is 4.4 um, which holds two gate bars, a strip and 1.33 um a side
    array = record.load(root / "designs" / "mirror_nmos.toml")
    monkeypatch.setattr(mos_array, "STRIP_CLEAR", 1.34)
    with pytest.raises(LayoutError, match="gate region above row 1 has no room for a tap strip"):
        mos_array.draw(array, pdk.rules(array.kit))
    monkeypatch.setattr(mos_array, "STRIP_CLEAR", 1.32)
    mos_array.draw(array, pdk.rules(array.kit))


# 1.8 V ARRAYS
THIN = {    # case -> model, gate, diffusion contact and ring tap layers, and whether it sits in an n-well
    "input_nmos_1v8": ("sky130_fd_pr__nfet_01v8", "nmos", "ndc", "psubdiff", False),
    "input_pmos_1v8": ("sky130_fd_pr__pfet_01v8", "pmos", "pdc", "nsubdiff", True),
}


@pytest.mark.parametrize("case", THIN)
def test_thin_array_is_painted_on_thin_oxide_layers(cases, case):
    model, gate, contact, tap, in_well = THIN[case]
    array = record.load(cases / f"{case}.toml")
    assert array.model == model
    rules = pdk.rules(array.kit)
    drawing = mos_array.draw(array, rules)
    assert not [r for r in drawing.rects if r[0].startswith("mv")]

    # one unit of two fingers between two dummies, each finger at the shortest gate
    gates = [r for r in drawing.rects if r[0] == gate]
    assert len(gates) == 4
    assert {round(r[3] - r[1], 6) for r in gates} == {rules["poly.1a"]}
    assert len([r for r in drawing.rects if r[0] == contact]) == 5

    ring = drawing.ring
    sides = [r for r in drawing.rects if r[0] == tap]
    assert min(r[1] for r in sides) == ring.outer[0] and max(r[3] for r in sides) == ring.outer[2]
    wells = [r for r in drawing.rects if r[0] == "nwell"]
    if in_well:
        assert len(wells) == 1
        assert ring.outer[0] - wells[0][1] >= rules["difftap.10"]
    else:
        assert not wells


@pytest.mark.parametrize("case", THIN)
def test_every_poly_contact_is_enclosed_by_its_gate_bar(cases, case):
    # a 0.15 um dummy gate is narrower than its poly contact, so its bar is widened
    array = record.load(cases / f"{case}.toml")
    rules = pdk.rules(array.kit)
    drawing = mos_array.draw(array, rules)
    bars = [r for r in drawing.rects if r[0] == "poly"]
    margin = rules["licon.8"] - 1e-9
    for _, x0, y0, x1, y1 in (r for r in drawing.rects if r[0] == "polycont"):
        assert any(bar[1] <= x0 - margin and x1 + margin <= bar[3] and bar[2] <= y0 and y1 <= bar[4] for bar in bars)


@pytest.mark.parametrize("change, error, message", [
    ({"l": 0.1}, record.RecordError, "row 0 (DAD): l = 0.1 um is shorter than rule poly.1a"),
    ({"finger_w": 0.3}, record.RecordError, "row 0 (DAD): finger_w = 0.3 um is narrower than rule difftap.2"),
    ({"kind": "nmos"}, record.RecordError, "row 0 (DAD): l = 0.15 um is shorter than rule poly.1b"),
    ({"kind": "nfet_01v8"}, pdk.PdkError, "kit sky130 has no 'nfet_01v8' device"),
    ({"kit": "nokit"}, pdk.PdkError, "unknown kit 'nokit'"),
])
def test_bad_thin_record_is_refused(cases, change, error, message):
    data = record.read_toml(cases / "input_nmos_1v8.toml")
    with pytest.raises(error, match=re.escape(message)):
        record.parse({**data, **change})


@pytest.mark.parametrize("case", THIN)
def test_thin_array_gds_has_no_hvi_marker(cases, thin_gds, case):
    layout = db.Layout()
    layout.read(str(thin_gds[case]))
    top = layout.top_cell()

    def count(layer, datatype):
        index = layout.find_layer(layer, datatype)
        return 0 if index is None else sum(1 for _ in top.begin_shapes_rec(index))

    assert count(75, 20) == 0
    assert (count(64, 20) > 0) == THIN[case][4]
    texts = {shape.text.string for index in layout.layer_indexes()
             for shape in top.shapes(index).each(db.Shapes.STexts)}
    assert texts == set(record.load(cases / f"{case}.toml").ports)
