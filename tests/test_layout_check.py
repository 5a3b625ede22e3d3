import importlib.util
import re
import subprocess
import sys

import pytest

PRIMITIVES = {     # cell -> ring tap and gate kind
    "pair_nmos": ("p+", "nmos"),
    "mirror_nmos": ("p+", "nmos"),
    "mirror_pmos": ("n+", "pmos"),
    "triode_resistor": ("n+", "pmos"),
}
POSITION = r"\(-?\d+(\.\d+)?, -?\d+(\.\d+)?\)"


def _module(path):
    spec = importlib.util.spec_from_file_location(path.stem, path)
    module = importlib.util.module_from_spec(spec)
    sys.modules[spec.name] = module
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def check(root):
    return _module(root / "checks" / "layout_check.py")


@pytest.fixture(scope="module")
def copies(cases):
    return _module(cases / "layout_copies.py")


def built(root, cell):
    path = root / "build" / "gds" / f"{cell}.gds"
    assert path.is_file(), f"{path} is missing, run make build first"
    return path


def run(check, capsys, *paths):
    status = check.main([str(path) for path in paths])
    captured = capsys.readouterr()
    return status, captured.out + captured.err


# BUILT PRIMITIVES

@pytest.mark.parametrize("cell", PRIMITIVES)
def test_primitive_passes(root, check, capsys, cell):
    status, output = run(check, capsys, built(root, cell))
    assert status == 0, output
    assert re.search(f"{cell}: .* (\\d+) rows?, \\1 with a dummy at both ends: pass", output), output


def test_command_line_passes_built_cells(root):
    paths = [str(built(root, cell)) for cell in ("pair_nmos", "mirror_nmos")]
    done = subprocess.run(
        [sys.executable, str(root / "checks" / "layout_check.py"), *paths],
        capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    assert done.stdout.count(": pass") == 2


def test_command_line_fails_on_a_missing_file(root, tmp_path):
    done = subprocess.run(
        [sys.executable, str(root / "checks" / "layout_check.py"), str(tmp_path / "absent.gds")],
        capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "absent.gds: no such file" in done.stderr


def test_row_axis_is_found_from_the_gates(check):
    def gates(*boxes):
        return [check.Gate(check.db.Polygon(check.db.Box(*box)), "nmos") for box in boxes]

    assert check.row_axis(gates((0, 0, 10, 50), (20, 0, 30, 50))) == 0
    assert check.row_axis(gates((0, 0, 50, 10), (0, 20, 50, 30))) == 1
    assert check.row_axis(gates((0, 0, 10, 10), (20, 20, 30, 30))) is None


def test_arrays_placed_as_subcells_pass(root, check, copies, capsys, tmp_path):
    top = tmp_path / "placed.gds"
    copies.placed([built(root, "pair_nmos"), built(root, "mirror_pmos")], top, rotate=True)
    status, output = run(check, capsys, top)
    assert status == 0, output
    assert re.search("placed: .* 1 p[+] and 1 n[+] closed rings, (\\d+) rows, \\1 with a dummy at both ends: pass", output)


# COPIES WITH ONE FAULT

@pytest.mark.parametrize("cell", PRIMITIVES)
def test_ring_removed_fails(root, check, copies, capsys, tmp_path, cell):
    tap, kind = PRIMITIVES[cell]
    copy = tmp_path / f"{cell}.gds"
    copies.without_ring(built(root, cell), copy)
    status, output = run(check, capsys, copy)
    assert status == 1
    assert re.search(f"{cell}: no closed {re.escape(tap)} tap ring around {kind} gate at {POSITION}", output)


@pytest.mark.parametrize("cell", PRIMITIVES)
def test_dummy_ties_removed_fails(root, check, copies, capsys, tmp_path, cell):
    copy = tmp_path / f"{cell}.gds"
    copies.without_dummy_ties(built(root, cell), copy)
    status, output = run(check, capsys, copy)
    assert status == 1
    assert re.search(f"{cell}: row at y = \\S+ ends in a gate at {POSITION} that is not a dummy tied to the ring", output)
    assert "no closed" not in output


@pytest.mark.parametrize("cell", PRIMITIVES)
def test_dummy_fingers_removed_fails(root, check, copies, capsys, tmp_path, cell):
    copy = tmp_path / f"{cell}.gds"
    copies.without_dummy_fingers(built(root, cell), copy)
    status, output = run(check, capsys, copy)
    assert status == 1
    assert re.search(f"{cell}: row at y = \\S+ ends in a gate at {POSITION} that is not a dummy tied to the ring", output)


@pytest.mark.parametrize("cell", PRIMITIVES)
def test_ring_gap_fails(root, check, copies, capsys, tmp_path, cell):
    tap, kind = PRIMITIVES[cell]
    copy = tmp_path / f"{cell}.gds"
    copies.with_ring_gap(built(root, cell), copy)
    status, output = run(check, capsys, copy)
    assert status == 1
    assert f"no closed {tap} tap ring around {kind} gate" in output


@pytest.mark.parametrize("cell", PRIMITIVES)
def test_wrong_ring_implant_fails(root, check, copies, capsys, tmp_path, cell):
    tap, kind = PRIMITIVES[cell]
    copy = tmp_path / f"{cell}.gds"
    copies.with_ring_implant_swapped(built(root, cell), copy)
    status, output = run(check, capsys, copy)
    assert status == 1
    assert f"no closed {tap} tap ring around {kind} gate" in output
    assert "not a dummy" not in output


# FILES THAT CANNOT BE CHECKED

def test_missing_gds_fails(check, capsys, tmp_path):
    status, output = run(check, capsys, tmp_path / "absent.gds")
    assert status == 2
    assert "absent.gds: no such file" in output


def test_garbled_gds_fails(check, capsys, tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("pair_nmos drawn by hand\n")
    status, output = run(check, capsys, garbled)
    assert status == 2
    assert "garbled.gds: not a GDS file" in output


def test_gds_without_cells_fails(check, copies, capsys, tmp_path):
    empty = tmp_path / "empty.gds"
    copies.without_cells(empty)
    status, output = run(check, capsys, empty)
    assert status == 2
    assert "empty.gds: no top cell" in output


def test_gds_without_gates_fails(check, copies, capsys, tmp_path):
    metal = tmp_path / "metal.gds"
    copies.without_gates(metal)
    status, output = run(check, capsys, metal)
    assert status == 2
    assert "cell no_gates has no MOS gate" in output


def test_one_bad_file_fails_the_run(root, check, capsys, tmp_path):
    status, output = run(check, capsys, built(root, "pair_nmos"), tmp_path / "absent.gds")
    assert status == 2
    assert "pair_nmos: " in output and ": pass" in output
    assert "absent.gds: no such file" in output


# 1.8 V ARRAYS FROM TESTS/CASES
# Thin-oxide gates lie on the same diffusion, poly and implant layers as thick ones, outside HVI.
THIN = {"input_nmos_1v8": ("p+", "nmos"), "input_pmos_1v8": ("n+", "pmos")}


@pytest.mark.parametrize("cell, summary", [
    ("input_nmos_1v8", "4 nmos and 0 pmos gates, 1 p+ and 0 n+ closed rings"),
    ("input_pmos_1v8", "0 nmos and 4 pmos gates, 0 p+ and 1 n+ closed rings"),
])
def test_thin_array_passes(check, capsys, thin_gds, cell, summary):
    status, output = run(check, capsys, thin_gds[cell])
    assert status == 0, output
    assert f"{cell}: {summary}, 1 row, 1 with a dummy at both ends: pass" in output


@pytest.mark.parametrize("cell", THIN)
def test_thin_array_without_ring_fails(check, copies, capsys, tmp_path, thin_gds, cell):
    tap, kind = THIN[cell]
    copy = tmp_path / f"{cell}.gds"
    copies.without_ring(thin_gds[cell], copy)
    status, output = run(check, capsys, copy)
    assert status == 1
    assert re.search(f"{cell}: no closed {re.escape(tap)} tap ring around {kind} gate at {POSITION}", output)


@pytest.mark.parametrize("cell", THIN)
def test_thin_array_without_dummy_ties_fails(check, copies, capsys, tmp_path, thin_gds, cell):
    copy = tmp_path / f"{cell}.gds"
    copies.without_dummy_ties(thin_gds[cell], copy)
    status, output = run(check, capsys, copy)
    assert status == 1
    assert re.search(f"{cell}: row at y = \\S+ ends in a gate at {POSITION} that is not a dummy tied to the ring", output)
