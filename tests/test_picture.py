import struct

import klayout.lay as lay
import pytest

from orogen_analog import picture

PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"


@pytest.fixture(scope="module")
def pair(root):
    path = root / "build" / "gds" / "pair_nmos.gds"
    assert path.is_file(), f"{path} is missing, run make build first"
    return path


def test_renders_pair(pair, tmp_path):
    png = tmp_path / "pair_nmos.png"
    assert picture.main([str(pair), str(png), "--width", "600"]) == 0

    data = png.read_bytes()
    assert data[:8] == PNG_SIGNATURE
    width, height = struct.unpack(">II", data[16:24])
    assert width == 600 and height > 0

    image = lay.PixelBuffer.read_png(str(png))
    colours = {image.pixel(x, y) for x in range(0, width, 5) for y in range(0, height, 5)}
    assert len(colours) > 2


def test_same_gds_same_png(pair, tmp_path):
    first, second = tmp_path / "first.png", tmp_path / "second.png"
    picture.render(pair, first, 300)
    picture.render(pair, second, 300)
    assert first.read_bytes() == second.read_bytes()


# FAILURES

def test_missing_gds_fails(tmp_path, capsys):
    png = tmp_path / "missing.png"
    assert picture.main([str(tmp_path / "missing.gds"), str(png)]) == 1
    assert capsys.readouterr().err.startswith("picture: ")
    assert not png.exists()


def test_garbled_gds_fails(tmp_path, capsys):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    png = tmp_path / "garbled.png"
    assert picture.main([str(gds), str(png)]) == 1
    assert "cannot read" in capsys.readouterr().err
    assert not png.exists()
