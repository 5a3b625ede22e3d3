import pytest

from orogen_analog import circuit, record
from orogen_analog.blocks import placer
from orogen_analog.primitives import poly_resistor


@pytest.mark.parametrize("array", ["pair_nmos", "mirror_nmos", "mirror_pmos", "triode_resistor",
                                   "bias_nmos", "replica_pmos", "supply_pmos"])
def test_drawn_array_holds_the_sized_devices(root, array):
    ota = circuit.load(root / "designs" / "ota_rlcmfb.toml")
    drawn = record.load(root / "designs" / f"{array}.toml")
    for device in drawn.devices.values():
        sized = ota.devices[device.name]
        assert (device.drain, device.gate, device.source) == (sized.drain, sized.gate, sized.source), device.name
        assert (device.w, device.l, device.finger_w) == (sized.w, sized.l, sized.finger_w), device.name
        assert drawn.bulk == sized.bulk


def test_drawn_resistor_is_the_sized_one(root):
    ota = circuit.load(root / "designs" / "ota_rlcmfb.toml")
    drawn = poly_resistor.load(root / "designs" / "poly_resistor.toml")
    sized = ota.resistors[drawn.name]
    assert (drawn.kind, drawn.ends, drawn.ring) == (sized.kind, tuple(sized.ends), sized.body)
    assert (drawn.w, drawn.l, drawn.strips, drawn.connect) == (sized.w, sized.l, 1, "series")


def test_conventional_loads_are_the_sized_ones(root):
    ota = circuit.load(root / "designs" / "ota_conventional.toml")
    drawn = record.load(root / "designs" / "mirror_pmos_diode.toml")
    for device in drawn.devices.values():
        sized = ota.devices[device.name]
        assert (device.drain, device.gate, device.source) == (sized.drain, sized.gate, sized.source), device.name
        assert (device.w, device.l, device.finger_w) == (sized.w, sized.l, sized.finger_w), device.name


@pytest.mark.parametrize("array", ["shifter_nmos", "shifter_pmos", "shifter_nmos_1v8", "shifter_pmos_1v8"])
def test_shifter_array_holds_the_sized_devices(root, array):
    shifter = circuit.load(root / "designs" / "level_shifter.toml")
    drawn = record.load(root / "designs" / f"{array}.toml")
    for device in drawn.devices.values():
        sized = shifter.devices[device.name]
        assert drawn.kind == sized.kind and drawn.bulk == sized.bulk, device.name
        assert (device.drain, device.gate, device.source) == (sized.drain, sized.gate, sized.source), device.name
        assert (device.w, device.l, device.finger_w) == (sized.w, sized.l, sized.finger_w), device.name


@pytest.mark.parametrize("cell", ["ota_rlcmfb", "ota_conventional", "level_shifter"])
def test_floorplan_places_every_sized_device_once(root, cell):
    ota = circuit.load(root / "designs" / f"{cell}.toml")
    plan = placer.load(root / "designs" / f"{cell}_floorplan.toml", root)
    placed = []
    for name in plan.arrays:
        data = record.read_toml(root / "designs" / f"{name}.toml")
        if data["kind"] == "res_high_po":
            placed.append(data["name"])
        else:
            placed += [device.name for device in record.parse(data).devices.values()]
    assert sorted(placed) == sorted([*ota.devices, *ota.resistors])
