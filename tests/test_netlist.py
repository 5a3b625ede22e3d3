import re

import pytest

from orogen_analog import netlist, record


@pytest.mark.parametrize("name", ["pair_nmos", "mirror_nmos"])
def test_committed_netlist_is_written_from_its_record(root, name):
    array = record.load(root / "designs" / f"{name}.toml")
    text = netlist.array_netlist(array, f"designs/{name}.toml")
    assert (root / "cells" / f"{name}.spice").read_text() == text


@pytest.mark.parametrize("name", ["pair_nmos", "mirror_nmos"])
def test_fingers_add_up_to_each_width(root, name):
    array = record.load(root / "designs" / f"{name}.toml")
    text = netlist.array_netlist(array, name)
    assert not re.search(r"\bm\s*=", text, re.I)
    for device in array.devices.values():
        widths = [float(w) for w in re.findall(rf"^X{device.name}_\d+[ab] .* W=(\S+)", text, re.M)]
        assert sum(widths) == pytest.approx(device.w)
    dummies = re.findall(r"^XMD\d_\d (\S+) (\S+) (\S+) ", text, re.M)
    assert len(dummies) == 2 * len(array.rows)
    for drain, gate, source in dummies:
        assert drain == source and gate == array.off


def test_fingers_carry_their_row_sizes(root):
    array = record.load(root / "designs" / "mirror_nmos.toml")
    text = netlist.array_netlist(array, "mirror_nmos")
    sizes = {(float(w), float(l)) for w, l in re.findall(r"^X\S+ .* W=(\S+) L=(\S+)$", text, re.M)}
    assert sizes == {(10.0, 8.0), (2.5, 1.0)}
    for device in array.devices.values():
        fingers = re.findall(rf"^X{device.name}_\d+[ab] .* W=(\S+) L=(\S+)$", text, re.M)
        assert len(fingers) == 2 * device.units
        assert {(float(w), float(l)) for w, l in fingers} == {(device.finger_w, device.l)}
    for index, row in enumerate(array.rows):
        dummies = re.findall(rf"^XMD{index}_\d .* W=(\S+) L=(\S+)$", text, re.M)
        assert {(float(w), float(l)) for w, l in dummies} == {(row.finger_w, row.l)}


def test_thin_array_lists_its_fingers_and_dummies(cases):
    array = record.load(cases / "input_pmos_1v8.toml")
    lines = netlist.array_netlist(array, "tests/cases/input_pmos_1v8.toml").splitlines()
    assert lines[1:] == [
        ".subckt input_pmos_1v8 in_b in vddl",
        "XMD0_1 vddl vddl vddl vddl sky130_fd_pr__pfet_01v8 W=2 L=0.15",
        "XMIP_1a in_b in vddl vddl sky130_fd_pr__pfet_01v8 W=2 L=0.15",
        "XMIP_1b in_b in vddl vddl sky130_fd_pr__pfet_01v8 W=2 L=0.15",
        "XMD0_2 vddl vddl vddl vddl sky130_fd_pr__pfet_01v8 W=2 L=0.15",
        ".ends input_pmos_1v8",
    ]
