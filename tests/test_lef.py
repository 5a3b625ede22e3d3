import re

import pytest

from orogen_analog import magic
from orogen_analog.__main__ import HANDED_OVER
from orogen_analog.blocks import placer


def lef_pins(path):
    return re.findall(r"^\s*PIN (\S+)$", path.read_text(), re.M)


@pytest.mark.parametrize("cell", HANDED_OVER)
def test_committed_lef_has_a_pin_for_every_port(root, cell):
    pins = lef_pins(root / "views" / f"{cell}.lef")
    assert sorted(pins) == sorted(placer.subckt_ports(root / "cells" / f"{cell}.spice", cell))
    assert len(pins) == len(set(pins))


def test_lef_of_an_absent_gds_is_refused(tmp_path):
    with pytest.raises(magic.LayoutError, match="no GDS at"):
        magic.write_lef(tmp_path / "absent.gds", "absent", tmp_path)
