import hashlib
import json
from pathlib import Path

HERE = Path(__file__).parent
COMMIT = "0" * 40
# RUN RECORDS of the stand-in folders, as the record step writes them
RECORDS = {
    "extracted": ("signoff run signoff/level_shifter.toml", COMMIT),
    "schematic": ("signoff sim signoff/level_shifter.toml switching --schematic --samples 0 --out x", COMMIT),
    "garbled": ("signoff run signoff/level_shifter.toml", COMMIT),
    "missing": ("signoff run signoff/level_shifter.toml", COMMIT),
    "no_figure": ("signoff run signoff/level_shifter.toml", COMMIT),
    "no_commit": ("signoff run signoff/level_shifter.toml", None),   # HEAD moved during the run
}

for folder, (command, commit) in RECORDS.items():
    values = HERE / folder / "spec" / "values.csv"
    entry = {
        "command": command, "exit_status": 0, "started": "stand-in", "ended": "stand-in",
        "commit": commit, "commit_at_start": COMMIT, "commit_at_end": COMMIT if commit else "1" * 40,
        "differing_at_start": {"cells/level_shifter.spice": {"status": "M", "sha256": None}},
        "differing_at_end": {"cells/level_shifter.spice": {"status": "M", "sha256": None}},
        "inputs": None,
        "values_sha256": hashlib.sha256(values.read_bytes()).hexdigest() if values.is_file() else None,
        "table_sha256": None,
    }
    (HERE / folder / "run.json").write_text(json.dumps(entry, indent=1) + "\n")
