import importlib.util
import subprocess
import sys

import klayout.db as db
import pytest

from orogen_analog import pdk

RULES = pdk.rules("sky130")
STEP = 0.005        # one grid step past or short of a limit, um


@pytest.fixture(scope="module")
def check(root):
    path = root / "checks" / "hvi_spacing.py"
    spec = importlib.util.spec_from_file_location(path.stem, path)
    module = importlib.util.module_from_spec(spec)
    sys.modules[spec.name] = module
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def shifter(root):
    path = root / "build" / "gds" / "level_shifter.gds"
    assert path.is_file(), f"{path} is missing, run make build first"
    return path


def run(check, capsys, *paths):
    status = check.main([str(path) for path in paths])
    captured = capsys.readouterr()
    return status, captured.out + captured.err


def moved(source, target, cell, place):
    """A copy of the GDS with the instance of cell moved; place(layout, instance box) gives (dx, dy) in um."""
    layout = db.Layout()
    layout.read(str(source))
    top = layout.top_cell()
    instance = next(inst for inst in top.each_inst() if inst.cell.name == cell)
    dx, dy = place(layout, instance.bbox())
    instance.transform(db.Trans(round(dx / layout.dbu), round(dy / layout.dbu)))
    layout.write(str(target))


# THE DRAWN CELL

def test_level_shifter_passes(check, capsys, shifter):
    status, output = run(check, capsys, shifter)
    assert status == 0, output
    # the floorplan keeps the 0.395 um that a 1.8 V ring needs from a thick one (pdk.py), not only the rule
    result = check.check_file(shifter)
    assert result.diffusion >= 0.395 and result.well >= RULES["nwell.8"]


def test_command_line_passes_the_drawn_cell(root, shifter):
    done = subprocess.run([sys.executable, str(root / "checks" / "hvi_spacing.py"), str(shifter)],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    assert done.stdout.startswith("level_shifter: 1.8 V diffusion ")


# COPIES AT AND JUST PAST EACH LIMIT
# The 1.8 V NMOS moves right, towards the HVI marker of the thick NMOS, and the 1.8 V PMOS moves to the
# right of the thick PMOS, so that its n-well faces an n-well inside the marker.

def _diffusion_at(check, spacing):
    def place(layout, box):
        drawn = check.check_layout(layout, RULES).diffusion
        return drawn - spacing, 0.0
    return place


def _well_at(check, spacing):
    def place(layout, box):
        thick = check.region(layout, "nwell").interacting(check.region(layout, "hvi"))
        return (thick.bbox().right - box.left) * layout.dbu + spacing, 0.0
    return place


@pytest.mark.parametrize("offset, status", [(-STEP, 1), (0.0, 0), (STEP, 0)])
def test_diffusion_near_hvi(check, capsys, shifter, tmp_path, offset, status):
    limit = RULES["difftap.23"]
    copy = tmp_path / "near_hvi.gds"
    moved(shifter, copy, "shifter_nmos_1v8", _diffusion_at(check, limit + offset))
    result = check.check_file(copy)
    assert result.diffusion == pytest.approx(limit + offset, abs=1e-6)
    found, output = run(check, capsys, copy)
    assert found == status, output
    if status:
        assert f"1.8 V diffusion lies {limit + offset:.3f} um from the HVI marker, under difftap.23" in output


@pytest.mark.parametrize("offset, status", [(-STEP, 1), (0.0, 0), (STEP, 0)])
def test_well_near_thick_well(check, capsys, shifter, tmp_path, offset, status):
    limit = RULES["nwell.8"]
    copy = tmp_path / "near_well.gds"
    moved(shifter, copy, "shifter_pmos_1v8", _well_at(check, limit + offset))
    result = check.check_file(copy)
    assert result.well == pytest.approx(limit + offset, abs=1e-6)
    assert result.diffusion >= RULES["difftap.23"]
    found, output = run(check, capsys, copy)
    assert found == status, output
    if status:
        assert f"a 1.8 V n-well lies {limit + offset:.3f} um from an n-well in the HVI marker, under nwell.8" in output


def test_diffusion_across_the_marker_edge_fails(check, capsys, shifter, tmp_path):
    copy = tmp_path / "across_hvi.gds"
    moved(shifter, copy, "shifter_nmos_1v8", _diffusion_at(check, -1.0))
    status, output = run(check, capsys, copy)
    assert status == 1
    assert "crosses the edge of the HVI marker" in output


# FILES THAT CANNOT BE CHECKED

def test_missing_gds_fails(check, capsys, tmp_path):
    status, output = run(check, capsys, tmp_path / "absent.gds")
    assert status == 2
    assert "absent.gds: no such file" in output


def test_garbled_gds_fails(check, capsys, tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("level_shifter drawn by hand\n")
    status, output = run(check, capsys, garbled)
    assert status == 2
    assert "garbled.gds: not a GDS file" in output
