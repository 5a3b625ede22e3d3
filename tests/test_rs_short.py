import csv
import re
import shutil
import subprocess

from orogen_analog import wiring
from orogen_analog.sizing import common

CONFIG = """include = "signoff/ota.limits.toml"

[library]
cells = ["ota_rlcmfb"]
layout = ""
schematic = "{netlist}"

[spice]
options = "klu"

[[bench]]
name = "loopgain"
deck = "benches/loopgain.sp"
may_fail = ["loop_ugf", "loop_phase_ugf"]
"""


def shorted(netlist):
    """The extracted netlist with Rs, the res_high_po from vo to vout, replaced by a 0 V source."""
    lines = []
    found = 0
    for line in netlist.splitlines():
        fields = line.split()
        if line.startswith("X") and "res_high_po" in line and {wiring.base(node) for node in fields[1:3]} == {"vo", "vout"}:
            lines.append(f"Vrs_short {fields[1]} {fields[2]} 0")
            found += 1
        else:
            lines.append(line)
    assert found == 1, f"{found} resistors from vo to vout"
    return "\n".join(lines) + "\n"


def test_shorted_rs_fails_pm_after_extraction(root, extracted):
    # Stands in for the fault rs_short_pm, whose patched layout Magic's resistance extraction cannot
    # read (signoff/pending): the extracted netlist with Rs shorted must miss the pm row.
    study = root / "build" / "study" / "rs_short"
    if study.exists():
        shutil.rmtree(study)
    study.mkdir(parents=True)
    (study / "ota_rlcmfb.spice").write_text(shorted(extracted.read_text()))
    (study / "rs_short.toml").write_text(CONFIG.format(netlist="build/study/rs_short/{cell}.spice"))

    run = subprocess.run(["signoff", "sim", "build/study/rs_short/rs_short.toml", "loopgain", "--schematic"],
                         cwd=root, capture_output=True, text=True, timeout=1800)
    assert re.search(r"^row pm, missed", run.stdout, re.M), run.stdout + run.stderr
    values = root / "build" / "signoff" / "rs_short.sim.loopgain" / "spec" / "values.csv"
    with values.open() as handle:
        margins = [float(row["value"]) for row in csv.DictReader(handle) if row["row"] == "pm"]
    assert len(margins) == len(common.corners(root / "signoff" / "ota.limits.toml"))
    print("pm with Rs shorted, deg:", " ".join(f"{margin:.1f}" for margin in margins))
    assert min(margins) < 45
