import shutil
import subprocess
from pathlib import Path

import pytest

from orogen_analog import magic, pdk, record
from orogen_analog.primitives import mos_array

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
THIN_ARRAYS = ["input_nmos_1v8", "input_pmos_1v8"]


@pytest.fixture(scope="session")
def root():
    return ROOT


@pytest.fixture(scope="session")
def cases():
    return CASES


def extract(config, cell):
    """The netlist of CELL that signoff simulates, extracted from the GDS that make build wrote."""
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    run = subprocess.run(["signoff", "extract", config, cell], cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stdout + run.stderr
    return ROOT / "build" / "extracted" / f"{cell}.spice"


@pytest.fixture(scope="session")
def extracted():
    return extract("signoff/ota.toml", "ota_rlcmfb")


@pytest.fixture(scope="session")
def extracted_buffer():
    return extract("signoff/level_shifter.toml", "ota_buffer")


@pytest.fixture(scope="session")
def thin_gds(tmp_path_factory):
    """GDS of the 1.8 V test arrays under tests/cases, drawn by Magic, by cell name."""
    out = tmp_path_factory.mktemp("thin_gds")
    drawn = {}
    for name in THIN_ARRAYS:
        array = record.load(CASES / f"{name}.toml")
        drawn[name] = magic.run(mos_array.draw(array, pdk.rules(array.kit)), name, out)
    return drawn
