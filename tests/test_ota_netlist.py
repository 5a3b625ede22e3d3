import re

import pytest

from orogen_analog import circuit
from orogen_analog.blocks import placer

CELLS = ["ota_rlcmfb", "ota_conventional"]


@pytest.mark.parametrize("name", CELLS)
def test_committed_netlist_is_written_from_its_record(root, name):
    ota = circuit.load(root / "designs" / f"{name}.toml")
    floorplan = f"designs/{name}_floorplan.toml"
    dummies = placer.dummy_lines(placer.load(root / floorplan, root))
    expected = circuit.netlist(ota, f"designs/{name}.toml", dummies, floorplan)
    assert (root / "cells" / f"{name}.spice").read_text() == expected


@pytest.mark.parametrize("name", CELLS)
def test_every_element_is_a_kit_device_without_m(root, name):
    lines = [line for line in (root / "cells" / f"{name}.spice").read_text().splitlines()
             if line and not line.startswith(("*", ".subckt", ".ends"))]
    assert lines
    for line in lines:
        assert line.startswith("X"), line
        assert re.search(r" sky130_fd_pr__(nfet_g5v0d10v5|pfet_g5v0d10v5|res_high_po) ", line), line
        assert not re.search(r"\bm\s*=", line, re.I), line


@pytest.mark.parametrize("name", CELLS)
def test_fingers_add_up_to_each_width(root, name):
    ota = circuit.load(root / "designs" / f"{name}.toml")
    text = (root / "cells" / f"{name}.spice").read_text()
    for device in ota.devices.values():
        widths = [float(w) for w in re.findall(rf"^X{device.name}_\d+ .* W=(\S+) L={device.l:g}$", text, re.M)]
        assert sum(widths) == pytest.approx(device.w), device.name


def test_pins_as_the_architecture_table(root):
    rlcmfb = circuit.load(root / "designs" / "ota_rlcmfb.toml")
    conventional = circuit.load(root / "designs" / "ota_conventional.toml")
    assert rlcmfb.ports == ("vdd", "vss", "inp", "inn", "vo", "vout", "ibias", "en", "en_b")
    assert conventional.ports == ("vdd", "vss", "inp", "inn", "vo", "ibias")


def test_power_down_switches(root):
    """en low opens ibias, grounds nb, vbr and d, opens the replica chain at vdd and ties c to vdd."""
    devices = circuit.load(root / "designs" / "ota_rlcmfb.toml").devices
    switches = {(d.kind, d.gate, d.drain, d.source) for d in devices.values() if d.gate in ("en", "en_b")}
    assert switches == {
        ("nmos", "en", "ibias", "nb"), ("nmos", "en_b", "nb", "vss"), ("nmos", "en_b", "vbr", "vss"),
        ("nmos", "en_b", "d", "vss"), ("pmos", "en_b", "sr", "vdd"), ("pmos", "en", "c", "vdd"),
    }


def test_triode_resistors_and_replica_sit_in_their_own_wells(root):
    devices = circuit.load(root / "designs" / "ota_rlcmfb.toml").devices
    assert devices["MR1"].bulk == devices["MR2"].bulk == "c"
    assert devices["MC2"].bulk == devices["MC2"].source == "cr"
    assert devices["MC1"].source == "sr"


def test_rs_is_res_high_po_from_vo_to_vout(root):
    resistors = circuit.load(root / "designs" / "ota_rlcmfb.toml").resistors
    assert resistors["RS"].kind == "res_high_po"
    assert resistors["RS"].ends == ("vo", "vout")


def test_committed_benches_are_rendered(root):
    from orogen_analog import __main__ as build, benches
    for name, context in build.ota_decks(root).items():
        assert (root / "benches" / f"{name}.sp").read_text() == benches.render(f"{name}.sp.j2", context), name


def test_together_thresholds_come_from_the_locked_rows(root, tmp_path):
    from orogen_analog import benches, record
    assert benches.together_limits(root / "signoff" / "ota.limits.toml") == {"gain": 50, "ugf": 10, "pm": 45, "slew": 5}
    broken = tmp_path / "ota.limits.toml"
    broken.write_text((root / "signoff" / "ota.limits.toml").read_text().replace('figure = "slew.sr_min"', 'figure = "slew.sr_max"'))
    with pytest.raises(record.RecordError, match="row slew"):
        benches.together_limits(broken)


def test_missing_or_garbled_limits_file_fails(tmp_path):
    from orogen_analog import benches, record
    with pytest.raises(record.RecordError, match="no limits file"):
        benches.together_limits(tmp_path / "absent.limits.toml")
    garbled = tmp_path / "garbled.limits.toml"
    garbled.write_text("[[spec]\nname = gain\n")
    with pytest.raises(record.RecordError, match="not TOML"):
        benches.together_limits(garbled)
