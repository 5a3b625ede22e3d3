import shutil

import pytest

from orogen_analog import __main__ as cli
from orogen_analog import magic, pdk, record
from orogen_analog.magic import LayoutError
from orogen_analog.primitives import mos_array

BAD_RECORDS = [
    ("pattern_lowercase.toml", "garbled pattern 'DAbBAD'"),
    ("pattern_no_dummies.toml", "garbled pattern 'ABBA'"),
    ("pattern_inner_dummy.toml", "garbled pattern 'DABDBAD'"),
    ("pattern_three_rows.toml", "one or two rows, not 3"),
    ("pattern_unknown_device.toml", "names device C"),
    ("unknown_net.toml", "unknown net 'x'"),
    ("wider_than_row.toml", "wider than its row of 4 um"),
    ("zero_width.toml", "w must be positive"),
    ("missing_length.toml", "missing l"),
    ("not_toml.toml", "not TOML"),
]


@pytest.mark.parametrize("case, message", BAD_RECORDS)
def test_bad_record_names_its_fault(cases, case, message):
    with pytest.raises(record.RecordError, match=message.replace("(", r"\(").replace(")", r"\)")):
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
