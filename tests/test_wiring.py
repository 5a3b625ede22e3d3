import pytest

from orogen_analog import pdk, wiring
from orogen_analog.blocks import placer
from orogen_analog.primitives import mos_array


def test_pieces_of_a_net_add_up(cases):
    total, between = wiring.capacitances(cases / "wiring" / "two_nets.spice")
    assert total["a"] == pytest.approx(3.5)
    assert total["b"] == pytest.approx(4.5)
    assert between[("a", "b")] == pytest.approx(1.5)


@pytest.mark.parametrize("case, message", [
    ("garbled_value.spice", "'twelve' is not a capacitance"),
    ("no_subckt.spice", "no .subckt line"),
    ("absent.spice", "no extracted netlist"),
])
def test_bad_netlist_fails(cases, case, message):
    with pytest.raises(wiring.WiringError, match=message):
        wiring.capacitances(cases / "wiring" / case)


def test_device_without_drain_area_fails(cases):
    with pytest.raises(wiring.WiringError, match="X0 has no ad or pd"):
        wiring.extracted_drains(cases / "wiring" / "no_drain_area.spice", "a")


def test_command_fails_on_a_net_without_capacitance(cases, capsys):
    assert wiring.main([str(cases / "wiring" / "two_nets.spice"), "a", "vout"]) == 1
    assert "no capacitance on vout" in capsys.readouterr().err


@pytest.fixture(scope="module")
def placed(root, tmp_path_factory):
    plan = placer.load(root / "designs" / "ota_rlcmfb_floorplan.toml", root)
    return plan, placer.place(plan, tmp_path_factory.mktemp("gds"))


@pytest.mark.parametrize("net", ["a", "b"])
def test_extracted_wiring_against_hand_estimate(extracted, placed, net):
    # The hand figure counts the tracks, stubs and trunk with one neighbour track on each side inside
    # the arrays, and leaves out risers, edge columns, gate poly and the met1 that the tracks cross, so
    # it reads low. A factor of 2 either way would leave this band.
    plan, placement = placed
    total, _ = wiring.capacitances(extracted)
    ratio = total[net] / wiring.hand_wire(placement, plan, net)
    assert 1.0 < ratio < 2.0


@pytest.mark.parametrize("net", ["a", "b"])
def test_extracted_drains_are_the_drawn_strips(extracted, placed, net):
    plan, _ = placed
    rules = pdk.rules(plan.kit)
    strip = rules.snap(rules["licon.1"] + 2 * mos_array.CONTACT_GAP)
    drawn = wiring.drawn_drains(plan, net, strip)
    found = wiring.extracted_drains(extracted, net)
    for index in (1, 2):
        assert sum(side[index] for side in found) == pytest.approx(sum(side[index] for side in drawn), rel=0.01)
    assert wiring.junction(found) == pytest.approx(wiring.junction(drawn), rel=0.01)
