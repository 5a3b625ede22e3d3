import pytest

from orogen_analog import circuit, record


@pytest.mark.parametrize("array", ["pair_nmos", "mirror_nmos"])
def test_drawn_array_holds_the_sized_devices(root, array):
    ota = circuit.load(root / "designs" / "ota_rlcmfb.toml")
    drawn = record.load(root / "designs" / f"{array}.toml")
    for device in drawn.devices.values():
        sized = ota.devices[device.name]
        assert (device.drain, device.gate, device.source) == (sized.drain, sized.gate, sized.source), device.name
        assert (device.w, device.l, device.finger_w) == (sized.w, sized.l, sized.finger_w), device.name
        assert drawn.bulk == sized.bulk
