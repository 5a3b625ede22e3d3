import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from orogen_analog import ngspice

TOLERANCE = 0.05

# testbench -> signoff configuration, bench and the figure that both print
# ota_buffer has no follower bench of its own. Enabled, it is ota_rlcmfb behind the level shifter, so the
# OTA's follower bench is its reference.
REFERENCES = {
    "ota_rlcmfb": ("signoff/ota.toml", "follower", "bw_mhz"),
    "ota_buffer": ("signoff/ota.toml", "follower", "bw_mhz"),
    "level_shifter": ("signoff/level_shifter.toml", "switching", "delay_ns"),
}
INCLUDES = {
    "ota_rlcmfb": ["ota_rlcmfb.spice"],
    "ota_buffer": ["ota_buffer.spice", "level_shifter.spice"],
    "level_shifter": ["level_shifter.spice"],
}
INSTANCES = {
    "ota_rlcmfb": "x1 vdd vss inp vo vo vout ibias en en_b ota_rlcmfb",
    "ota_buffer": "x1 vdd vss inp vo vo vout ibias en_1v8 vddl ota_buffer",
    "level_shifter": "x1 in out out_b vdd vddl vss level_shifter",
}


def agree(name, testbench, bench, tolerance=TOLERANCE):
    """Both runs printed name, and the larger value lies within tolerance of the smaller."""
    values = []
    for run, figures in (("testbench", testbench), ("bench", bench)):
        found = figures.get(name)
        if not found:
            raise AssertionError(f"{name} missing from the {run} run")
        values.append(found[-1])
    low, high = sorted(values, key=abs)
    if abs(high - low) > tolerance * abs(low):
        raise AssertionError(f"{name}: testbench {values[0]:g} against bench {values[1]:g}, "
                             f"more than {tolerance:.0%} apart")
    return abs(high - low) / abs(low) if low else 0.0


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def kit_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    path = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        pytest.fail(f"no model library at {path}")
    return path.resolve()


def netlist(root, cell, folder):
    """xschem's netlist of views/CELL_tb.sch, made with the views' own xschemrc and an empty home."""
    home = folder / "home"
    home.mkdir(parents=True)
    command = [tool("xschem"), "-n", "-s", "-q", "-x", "-r", "--rcfile", str(root / "views" / "xschemrc"),
               "-o", str(folder), str(root / "views" / f"{cell}_tb.sch")]
    # xschem writes its own settings under HOME, and stops with no HOME at all
    result = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                            timeout=60, env={**os.environ, "HOME": str(home)})
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert not re.search(r"\berror\b", output, re.I), output
    path = folder / f"{cell}_tb.spice"
    assert path.is_file(), output
    return path


def simulate(path):
    tool("ngspice")
    (path.parent / ".spiceinit").write_text(ngspice.SPICEINIT)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True, timeout=120,
                            env={**os.environ, "OMP_NUM_THREADS": "1"})
    output = result.stdout + result.stderr
    (path.parent / "ngspice.log").write_text(output)
    assert result.returncode == 0 and not re.search(r"^\s*Error\b", output, re.M | re.I), output
    return ngspice.figures(output)


def bench_figures(root, config, bench, folder):
    tool("signoff")
    command = ["signoff", "sim", config, bench, "--schematic", "--corner", "tt", "--samples", "0", "-j", "1",
               "--out", str(folder)]
    result = subprocess.run(command, cwd=root, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                            timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    log = folder / "spec" / bench / "tt" / "run.log"
    assert log.is_file(), result.stdout + result.stderr
    return ngspice.figures(log.read_text())


@pytest.fixture(scope="module")
def references(root, tmp_path_factory):
    """The project's bench at tt on the schematic, run once per bench."""
    found = {}

    def figures(config, bench):
        if (config, bench) not in found:
            found[config, bench] = bench_figures(root, config, bench, tmp_path_factory.mktemp(bench))
        return found[config, bench]
    return figures


# COMPARISON
@pytest.mark.parametrize("testbench, bench", [(1.049, 1.0), (1.0, 1.049), (-1.049, -1.0)])
def test_agree_just_inside(testbench, bench):
    assert agree("bw_mhz", {"bw_mhz": [testbench]}, {"bw_mhz": [bench]}) < TOLERANCE


@pytest.mark.parametrize("testbench, bench", [(1.051, 1.0), (1.0, 1.051), (-1.051, -1.0)])
def test_agree_just_past(testbench, bench):
    with pytest.raises(AssertionError, match="more than 5% apart"):
        agree("bw_mhz", {"bw_mhz": [testbench]}, {"bw_mhz": [bench]})


@pytest.mark.parametrize("testbench, bench, run", [({}, {"delay_ns": [8.7]}, "testbench"),
                                                   ({"delay_ns": [8.7]}, {"delay_ns": []}, "bench")])
def test_agree_missing_value(testbench, bench, run):
    with pytest.raises(AssertionError, match=f"delay_ns missing from the {run} run"):
        agree("delay_ns", testbench, bench)


# TESTBENCHES
@pytest.mark.parametrize("cell", list(REFERENCES))
def test_testbench_matches_the_bench(root, references, tmp_path, cell):
    path = netlist(root, cell, tmp_path)
    text = path.read_text()

    # the kit's models at tt and the cell's schematic netlist
    libraries = re.findall(r"^\s*\.lib\s+(\S+)\s+(\S+)", text, re.M | re.I)
    assert [(Path(library).resolve(), corner) for library, corner in libraries] == [(kit_library(), "tt")]
    includes = re.findall(r"^\s*\.include\s+(\S+)", text, re.M | re.I)
    assert sorted(Path(include).resolve() for include in includes) == \
        sorted((root / "cells" / name).resolve() for name in INCLUDES[cell])
    assert INSTANCES[cell] in text.splitlines()

    config, bench, figure = REFERENCES[cell]
    agree(figure, simulate(path), references(config, bench))
