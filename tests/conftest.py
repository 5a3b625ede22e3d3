import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="session")
def root():
    return ROOT


@pytest.fixture(scope="session")
def cases():
    return CASES


@pytest.fixture(scope="session")
def extracted():
    """The netlist of ota_rlcmfb that signoff simulates, extracted from the GDS that make build wrote."""
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    run = subprocess.run(["signoff", "extract", "signoff/ota.toml", "ota_rlcmfb"], cwd=ROOT,
                         capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stdout + run.stderr
    return ROOT / "build" / "extracted" / "ota_rlcmfb.spice"
