import argparse
import csv
import hashlib
import json
import math
import shlex
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import datasheet_figures as figures
from . import netlist
from .benches import SWITCHING

RECORD = "run.json"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
CONFIGS = {"ota_rlcmfb": "ota", "level_shifter": "level_shifter", "ota_buffer": "level_shifter"}
IMAGE_WIDTH_IN = 9      # at 100 dpi, 900 px


class DatasheetError(RuntimeError):
    pass


# RUN RECORD

def sha256(path):
    path = Path(path)
    if not path.is_file():
        return None
    return hashlib.sha256(path.read_bytes()).hexdigest()


def file_identity(path):
    try:
        status = Path(path).stat()
    except FileNotFoundError:
        return None
    return status.st_ino, status.st_mtime_ns, status.st_size


def git(root, *words):
    # --no-optional-locks keeps git status from refreshing the index, which the other
    # people working in this checkout may be writing at the same time
    result = subprocess.run(["git", "--no-optional-locks", *words], cwd=root, capture_output=True, text=True)
    if result.returncode != 0:
        raise DatasheetError(f"git {' '.join(words)} failed: {result.stderr.strip()}")
    return result.stdout


def status_paths(root, untracked):
    return [(line[:2].strip(), line[3:].split(" -> ")[-1].strip('"'))
            for line in git(root, "status", "--porcelain", f"--untracked-files={untracked}").splitlines()]


def tree_state(root):
    """HEAD, and every file that differs from it with its hash at this moment; untracked folders are
    listed whole as git shows them, for the datasheet."""
    commit = git(root, "rev-parse", "HEAD").strip()
    differing = {path: {"status": status, "sha256": sha256(root / path)} for status, path in status_paths(root, "all")}
    listed = [path for _, path in status_paths(root, "normal")]
    return {"commit": commit, "differing": differing, "listed": listed}


def run_folder(command, root):
    """The folder that a signoff run or sim command writes: its --out, or build/signoff/NAME."""
    if len(command) < 3 or command[0] != "signoff" or command[1] not in ("run", "sim"):
        raise DatasheetError(f"not a signoff run or sim command: {shlex.join(command)}")
    if "--out" in command:
        position = command.index("--out")
        if position + 1 == len(command):
            raise DatasheetError("--out has no folder")
        return (root / command[position + 1]).resolve()
    options_with_value = {"-D", "-j", "--out", "--only", "--early", "--seed", "--corner", "--samples", "--at"}
    words = iter(command[2:])
    for word in words:
        if word in options_with_value:
            next(words, None)
        elif not word.startswith("-"):
            return root / "build" / "signoff" / Path(word).name.removesuffix(".toml")
    raise DatasheetError(f"no configuration in {shlex.join(command)}")


def inputs_against_commit(root, report, commit):
    """The inputs listed in report.json whose hash is not that of the committed file."""
    if not report.is_file():
        return None
    inputs = json.loads(report.read_text()).get("inputs", {})
    differing = []
    for path, digest in sorted(inputs.items()):
        committed = subprocess.run(["git", "show", f"{commit}:{path}"], cwd=root, capture_output=True)
        if committed.returncode != 0:
            differing.append({"path": path, "why": "not in the commit"})
        elif hashlib.sha256(committed.stdout).hexdigest() != digest:
            differing.append({"path": path, "why": "differs from the commit"})
    return {"listed": len(inputs), "differing": differing}


def record(command, root):
    folder = run_folder(command, root)
    values = folder / "spec" / "values.csv"
    earlier = file_identity(values)
    before = tree_state(root)
    started = time.strftime("%Y-%m-%dT%H:%M:%SZ", time.gmtime())
    status = subprocess.run(command, cwd=root).returncode
    after = tree_state(root)

    # signoff empties the folder when it starts, so the record is written after the run. A run that
    # stopped before its simulations would leave an older values.csv, which must not get this record.
    if not values.is_file() or file_identity(values) == earlier:
        raise DatasheetError(f"{shlex.join(command)} wrote no {values} (exit status {status})")
    moved = before["commit"] != after["commit"]
    entry = {
        "command": shlex.join(command),
        "exit_status": status,
        "started": started,
        "ended": time.strftime("%Y-%m-%dT%H:%M:%SZ", time.gmtime()),
        # a run during which HEAD moved belongs to no single commit
        "commit": None if moved else before["commit"],
        "commit_at_start": before["commit"],
        "commit_at_end": after["commit"],
        "differing_at_start": before["differing"],
        "differing_at_end": after["differing"],
        "listed_at_start": before["listed"],
        "listed_at_end": after["listed"],
        "inputs": inputs_against_commit(root, folder / "report.json", before["commit"]),
        "values_sha256": sha256(folder / "spec" / "values.csv"),
        "table_sha256": sha256(folder / "spec" / "table.md"),
    }
    (folder / RECORD).write_text(json.dumps(entry, indent=1) + "\n")
    print(f"{folder / RECORD}: commit {entry['commit']}, {len(before['differing'])} paths differing at the start")
    return status


# CELLS AND PINS

ABOUT = {
    "ota_rlcmfb": (
        "`ota_rlcmfb` is a one-stage class-AB OTA with resistive local common-mode feedback, built from the "
        "5 V devices of SKY130. An NMOS pair drives PMOS loads whose gates sit at the midpoint c of two "
        "triode-MOS resistors, the output devices are driven from the pair's drains a and b, and an NMOS mirror "
        "folds the sink current to `vo`. The phase-lead resistor Rs runs from `vo` to `vout`, where the load "
        "sits. The design note is `doc/ota_rlcmfb.md`."
    ),
    "level_shifter": (
        "`level_shifter` turns `in`, a 1.8 V logic signal on `vddl`, into the 3.3 V `out` and `out_b` that "
        "drive the power-down inputs `en` and `en_b` of `ota_rlcmfb`. Two pull-downs set a cross-coupled PMOS "
        "latch, and two inverters buffer its nodes. The cell draws no static current in either state while "
        "`vddl` is present. With `vddl` absent, `out` comes up low and the OTA stays off, but `out_b` is not at "
        "a logic level and the cell draws static current from `vdd`. The design note is `doc/level_shifter.md`."
    ),
    "ota_buffer": (
        "`ota_buffer` is `ota_rlcmfb` with `level_shifter` in front of its power-down inputs, so that the OTA "
        "is switched from 1.8 V logic. Its pins are those of the OTA, with `en_1v8` and `vddl` in place of "
        "`en` and `en_b`. The OTA inside is the same cell, and its own figures are in "
        "`doc/ota_rlcmfb_datasheet.md`. The design note is `doc/level_shifter.md`."
    ),
}

PINS = {
    "vdd": ("supply", "3.3 V supply"),
    "vss": ("supply", "ground, also the substrate"),
    "vddl": ("supply", "1.8 V logic supply of the input inverter"),
    "inp": ("input", "non-inverting input"),
    "inn": ("input", "inverting input"),
    "vo": ("output", "OTA output ahead of Rs, the feedback point"),
    "vout": ("output", "output through Rs, drives the load"),
    "ibias": ("input", "bias reference, sinks IREF"),
    "en": ("input", "power-down, 3.3 V logic, high is on"),
    "en_b": ("input", "complement of `en`"),
    "en_1v8": ("input", "power-down, 1.8 V logic, high is on"),
    "in": ("input", "1.8 V logic input"),
    "out": ("output", "3.3 V logic, follows `in`, drives `en`"),
    "out_b": ("output", "3.3 V logic, complement of `out`, drives `en_b`"),
}


def subckt_ports(path, cell):
    return netlist.subckt_ports(path, cell, DatasheetError)


def pin_rows(ports, cell):
    unknown = [port for port in ports if port not in PINS]
    if unknown:
        raise DatasheetError(f"{cell}: no direction or role for pin {', '.join(unknown)}")
    return [(port, *PINS[port]) for port in ports]


# SPECIFICATION ROWS

def read_config(root, config):
    """Every [[spec]] and [[corner]] of a configuration and the files that it includes, in file order."""
    path = root / "signoff" / f"{config}.toml"
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise DatasheetError(f"no configuration at {path}") from None
    except tomllib.TOMLDecodeError as reason:
        raise DatasheetError(f"{path}: not TOML ({reason})") from None
    includes = data.get("include", [])
    specs, corners = [], []
    for include in [includes] if isinstance(includes, str) else includes:
        try:
            included = tomllib.loads((root / include).read_text())
        except FileNotFoundError:
            raise DatasheetError(f"{path} includes {include}, which does not exist") from None
        specs += included.get("spec", [])
        corners += included.get("corner", [])
    specs += data.get("spec", [])
    corners += data.get("corner", [])
    cells = data.get("library", {}).get("cells", [])
    return specs, corners, cells


def row_cell(row, cells):
    if "cell" in row:
        return row["cell"]
    prefix = row["figure"].split(".")[0]
    return prefix if prefix in cells else None


def cell_rows(root, cell):
    specs, corners, cells = read_config(root, CONFIGS[cell])
    rows = [row for row in specs if row_cell(row, cells) == cell]
    if not rows:
        raise DatasheetError(f"signoff/{CONFIGS[cell]}.toml holds no row of {cell}")
    return rows, corners, cells


def layout_figure(row, cells):
    return row["figure"].split(".")[0] in cells


# RUN FOLDERS

@dataclass
class Value:
    row: str
    where: str
    value: float
    unit: str
    netlist: str


@dataclass
class Run:
    folder: Path
    record: dict
    values: list
    table: dict
    report: dict = field(default_factory=dict)

    @property
    def command(self):
        return self.record["command"]

    def samples_left_out(self):
        words = shlex.split(self.command)
        return "--samples" in words and words[words.index("--samples") + 1:][:1] == ["0"]


def read_values(path, empty_ok=False):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no values.csv at {path}")
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: the first line is not {','.join(VALUES_HEADER)}")
    values = []
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(VALUES_HEADER):
            raise DatasheetError(f"{path} line {number}: {len(line)} fields, not {len(VALUES_HEADER)}")
        row, where, text, unit, netlist = line
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path} line {number}: value {text!r} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path} line {number}: value {text!r} is not finite")
        if not row or not where:
            raise DatasheetError(f"{path} line {number}: no row or no place")
        values.append(Value(row, where, value, unit, netlist))
    if not values and not empty_ok:
        raise DatasheetError(f"{path} holds no values")
    return values


def read_table(path):
    """signoff's table.md as about text -> columns."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no table.md at {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]

    def cells(line):
        if not (line.startswith("|") and line.endswith("|")):
            raise DatasheetError(f"{path}: not a table line: {line!r}")
        return [cell.strip() for cell in line[1:-1].split("|")]

    if len(lines) < 2 or cells(lines[0]) != TABLE_HEADER:
        raise DatasheetError(f"{path}: the header is not | {' | '.join(TABLE_HEADER)} |")
    table = {}
    for line in lines[2:]:
        columns = cells(line)
        if len(columns) != len(TABLE_HEADER):
            raise DatasheetError(f"{path}: {len(columns)} columns, not {len(TABLE_HEADER)}: {line!r}")
        table[columns[0]] = dict(zip(TABLE_HEADER, columns))
    return table


def read_run(folder, netlist, rows=True):
    """A signoff run or sim folder with its run record; netlist is 'layout' or 'schematic'. A run of
    benches that feed no row (rows=False) may have an empty values.csv."""
    folder = Path(folder)
    if not folder.is_dir():
        raise DatasheetError(f"no run folder at {folder}")
    values = read_values(folder / "spec" / "values.csv", empty_ok=not rows)
    table = read_table(folder / "spec" / "table.md")
    record_path = folder / RECORD
    if not record_path.is_file():
        raise DatasheetError(
            f"run without a commit: {folder} holds no {RECORD}; make the run with "
            f"'python -m orogen_analog.datasheet record -- signoff ...'")
    try:
        entry = json.loads(record_path.read_text())
    except json.JSONDecodeError as reason:
        raise DatasheetError(f"{record_path}: not JSON ({reason})") from None
    if not entry.get("commit"):
        raise DatasheetError(
            f"run without a commit: {record_path} names none (HEAD was {entry.get('commit_at_start')} at the "
            f"start and {entry.get('commit_at_end')} at the end)")
    if not entry.get("command"):
        raise DatasheetError(f"{record_path} names no command")
    if entry.get("values_sha256") != sha256(folder / "spec" / "values.csv"):
        raise DatasheetError(f"{folder}/spec/values.csv is not the one that {record_path} was written for")
    other = [value for value in values if value.netlist != netlist]
    if other:
        raise DatasheetError(
            f"{folder}: row {other[0].row} at {other[0].where} is from the {other[0].netlist} netlist, "
            f"this column takes the {netlist}")
    report = folder / "report.json"
    return Run(folder, entry, values, table, json.loads(report.read_text()) if report.is_file() else {})


# WORST FIGURE

def margin(row, value):
    """How far a value lies inside the row's limits; the least is the worst."""
    margins = []
    if "min" in row:
        margins.append(value - row["min"])
    if "max" in row:
        margins.append(row["max"] - value)
    if not margins:
        raise DatasheetError(f"row {row['name']} has neither min nor max")
    return min(margins)


def worst(row, values):
    """The worst figure of a row and where it was found, from its values in file order; the first of equals.

    signoff writes a row with a statistic as the statistic itself, one line per corner (two for 3sigma,
    below and above the mean), so those lines are judged as they stand.
    """
    found = [value for value in values if value.row == row["name"]]
    if not found:
        raise DatasheetError(f"row {row['name']} has no figure")
    chosen = found[0]
    for value in found[1:]:
        if margin(row, value.value) < margin(row, chosen.value):
            chosen = value
    return chosen.value, chosen.where


def check_against_table(row, figure, run):
    """signoff's own worst figure in table.md must agree with the one picked here."""
    line = run.table.get(row.get("about", row["name"]))
    if line is None:
        raise DatasheetError(f"{run.folder}/spec/table.md has no line for row {row['name']}")
    try:
        printed = float(line["Worst"])
    except ValueError:
        raise DatasheetError(f"{run.folder}/spec/table.md: worst of row {row['name']} is {line['Worst']!r}") from None
    if not math.isclose(printed, figure, rel_tol=1e-4, abs_tol=1e-9):
        raise DatasheetError(
            f"row {row['name']}: values.csv gives {figure:.6g} as the worst, table.md {line['Worst']}")
    return line


def fmt(number):
    return f"{number:.5g}"


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts)


def typical_text(row, cells, run):
    """The extracted figure at tt; a sampled row has none there unless it is sampled at tt."""
    if layout_figure(row, cells):
        return "layout only"
    found = [value for value in run.values if value.row == row["name"] and value.where.split(",")[0] == "tt"]
    if not found:
        return "not sampled at tt" if "samples" in row else "not run at tt"
    if len(found) > 1:
        raise DatasheetError(f"row {row['name']} has {len(found)} figures at tt")
    return fmt(found[0].value) if found[0].where == "tt" else f"{fmt(found[0].value)} ({found[0].where})"


def spec_lines(rows, cells, extracted, schematic):
    """One line per row: name, about, limit, unit, schematic, extracted, status."""
    lines = []
    for row in rows:
        for run in (extracted, schematic):
            units = {value.unit for value in run.values if value.row == row["name"]} - {row.get("unit", "")}
            if units:
                raise DatasheetError(f"row {row['name']} is in {row.get('unit', 'no unit')}, but "
                                     f"{run.folder}/spec/values.csv gives {', '.join(sorted(units))}")
        if not any(value.row == row["name"] for value in extracted.values):
            raise DatasheetError(f"row {row['name']} has no figure in {extracted.folder}/spec/values.csv")
        figure, where = worst(row, extracted.values)
        status = check_against_table(row, figure, extracted)["Status"]
        extracted_text = fmt(figure) if layout_figure(row, cells) else f"{fmt(figure)} at {where}"

        if any(value.row == row["name"] for value in schematic.values):
            value, place = worst(row, schematic.values)
            line = check_against_table(row, value, schematic)
            schematic_text = f"{fmt(value)} at {place}"
            if line["Status"].startswith("missed"):
                schematic_text += " (missed)"
        elif layout_figure(row, cells):
            schematic_text = "layout only"
        elif "samples" in row and schematic.samples_left_out():
            schematic_text = "not run (`--samples 0`)"
        else:
            raise DatasheetError(f"row {row['name']} has no figure in the schematic run {schematic.folder}")
        lines.append({"name": row["name"], "about": row.get("about", ""), "limit": limit_text(row),
                      "unit": row.get("unit", ""), "schematic": schematic_text, "extracted": extracted_text,
                      "typical": typical_text(row, cells, extracted), "status": status,
                      "stretch": row.get("stretch", False)})
    return lines


# WAVEFORMS

BODE_ROWS = ("gain", "ugf", "pm")


def read_wave(path, *needed):
    """A wrdata file written with wr_singlescale and wr_vecnames, as column name -> list."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no waveform at {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise DatasheetError(f"{path}: fewer than two points")
    names = lines[0].split()
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise DatasheetError(f"{path} line {number}: {len(words)} columns, not {len(names)}")
        try:
            for name, word in zip(names, words):
                columns[name].append(float(word))
        except ValueError:
            raise DatasheetError(f"{path} line {number}: not a number") from None
    missing = [name for name in needed if name not in columns]
    if missing:
        raise DatasheetError(f"{path} has no column {', '.join(missing)}")
    return columns


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot
    return matplotlib.pyplot


def save(figure, path):
    # no software version in the file, so a rerun on another matplotlib writes the same bytes where it can
    figure.savefig(path, dpi=100, metadata={"Software": None})
    pyplot().close(figure)


def bode_corners(rows, run):
    """tt and the worst corners of the gain, UGF and phase-margin rows, two at most, with their rows."""
    corners = {"tt": None}
    for row in rows:
        if row["name"] in BODE_ROWS and "samples" not in row:
            corner = worst(row, run.values)[1]
            if corner not in corners and len(corners) < 3:
                corners[corner] = row["name"]
    return corners


def plot_bode(run, corners, path):
    plt = pyplot()
    figure, (gain, phase) = plt.subplots(2, 1, sharex=True, figsize=(IMAGE_WIDTH_IN, 6), constrained_layout=True)
    for corner in corners:
        wave = read_wave(run.folder / "spec" / "openloop" / corner / "bode.data", "frequency", "vdb(vo)", "cph(vo)")
        gain.semilogx(wave["frequency"], wave["vdb(vo)"], label=corner)
        phase.semilogx(wave["frequency"], [math.degrees(value) for value in wave["cph(vo)"]], label=corner)
    gain.axhline(0, color="grey", linewidth=0.8)
    gain.set_ylabel("gain at vo (dB)")
    phase.set_ylabel("phase at vo (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axes in (gain, phase):
        axes.grid(True, which="both", alpha=0.3)
    gain.legend()
    save(figure, path)


def plot_step(extracted, schematic, path):
    plt = pyplot()
    figure, (voltage, current) = plt.subplots(2, 1, sharex=True, figsize=(IMAGE_WIDTH_IN, 6),
                                              height_ratios=(2, 1), constrained_layout=True)
    columns = ("time", "v(inp)", "v(vo)", "v(vout)", "i(vload)")
    wave = read_wave(extracted.folder / "spec" / "slew" / "tt" / "step.data", *columns)
    reference = read_wave(schematic.folder / "spec" / "slew" / "tt" / "step.data", *columns)
    time_ns = [value * 1e9 for value in wave["time"]]
    voltage.plot(time_ns, wave["v(inp)"], label="inp", color="grey")
    voltage.plot(time_ns, wave["v(vo)"], label="vo, extracted")
    voltage.plot(time_ns, wave["v(vout)"], label="vout, extracted")
    voltage.plot([value * 1e9 for value in reference["time"]], reference["v(vout)"], "--", label="vout, schematic")
    current.plot(time_ns, [value * 1e6 for value in wave["i(vload)"]], label="into CL, extracted")
    voltage.set_ylabel("voltage (V)")
    current.set_ylabel("current (uA)")
    current.set_xlabel("time (ns)")
    current.set_xlim(100, time_ns[-1])
    for axes in (voltage, current):
        axes.grid(True, alpha=0.3)
        axes.legend(loc="upper right", fontsize="small")
    save(figure, path)


def plot_large_step(run, corners, path):
    plt = pyplot()
    figure, axes = plt.subplots(len(corners), 1, sharex=True, figsize=(IMAGE_WIDTH_IN, 3 * len(corners)),
                                constrained_layout=True, squeeze=False)
    for row, corner in zip(axes[:, 0], corners):
        wave = read_wave(run.folder / "spec" / "large_step" / corner / "large_step.data",
                         "time", "v(inp)", "v(vo)", "v(vout)")
        time_us = [value * 1e6 for value in wave["time"]]
        row.plot(time_us, wave["v(inp)"], label="inp", color="grey")
        row.plot(time_us, wave["v(vo)"], label="vo")
        row.plot(time_us, wave["v(vout)"], label="vout")
        row.set_title(corner, fontsize="medium")
        row.set_ylabel("voltage (V)")
        row.grid(True, alpha=0.3)
        row.legend(loc="upper right", fontsize="small")
    axes[-1, 0].set_xlabel("time (us)")
    axes[-1, 0].set_xlim(0.9, time_us[-1])
    save(figure, path)


def plot_switching(run, path):
    plt = pyplot()
    signals = ("v(vdd)", "v(vddl)", "v(in)", "v(out)", "v(out_b)")
    wave = read_wave(run.folder / "spec" / "switching" / "tt" / "switching.data", "time", *signals)
    figure = plt.figure(figsize=(IMAGE_WIDTH_IN, 6.5), constrained_layout=True)
    axes_by_name = figure.subplot_mosaic([["whole", "whole"], ["rising", "falling"]])
    whole, rising, falling = (axes_by_name[name] for name in ("whole", "rising", "falling"))
    time_us = [value * 1e6 for value in wave["time"]]
    colours = {name: f"C{index}" for index, name in enumerate(signals)}
    for name in signals:
        whole.plot(time_us, wave[name], color=colours[name], label=name[2:-1])
    whole.set_xlabel("time (us)")
    whole.set_ylabel("voltage (V)")
    whole.legend(loc="lower center", bbox_to_anchor=(0.5, 1.0), fontsize="small", ncols=5, frameon=False)

    # each edge from 10 ns before to 40 ns after the input's own edge
    for axes, start, title in ((rising, SWITCHING["rise_us"], "rising input"),
                               (falling, SWITCHING["fall_us"], "falling input")):
        window = [index for index, value in enumerate(time_us) if start - 0.01 <= value <= start + 0.04]
        for name in signals[2:]:
            axes.plot([(time_us[index] - start) * 1e3 for index in window], [wave[name][index] for index in window],
                      color=colours[name])
        axes.set_title(title, fontsize="medium")
        axes.set_xlabel("time from the input edge (ns)")
    rising.set_ylabel("voltage (V)")
    for axes in (whole, rising, falling):
        axes.grid(True, alpha=0.3)
    save(figure, path)


# MARKDOWN

def short(commit):
    return commit[:7]


def path_list(paths):
    return ", ".join(f"`{path}`" for path in sorted(paths))


def count(number, noun):
    return f"{number} {noun}" if number == 1 else f"{number} {noun}s"


def tree_text(entry):
    start, end = entry["differing_at_start"], entry["differing_at_end"]
    if not start and not end:
        return "The tree equalled the commit at the start and at the end of the run."
    listed = entry.get("listed_at_start", list(start))
    text = (f"At the start of the run the tree differed from the commit in {count(len(listed), 'path')}: "
            f"{path_list(listed)}." if start else "The tree equalled the commit at the start of the run.")
    folders = [path for path in listed + entry.get("listed_at_end", []) if path.endswith("/")]
    changed = {next((folder for folder in folders if path.startswith(folder)), path)
               for path in set(start) | set(end) if start.get(path) != end.get(path)}
    if changed:
        text += f" During the run these changed: {path_list(changed)}."
    return text


def inputs_text(entry):
    inputs = entry.get("inputs")
    if not inputs:
        return ""
    built = [item["path"] for item in inputs["differing"] if item["why"] == "not in the commit"]
    differing = [item["path"] for item in inputs["differing"] if item["why"] != "not in the commit"]
    text = f" Of the {count(inputs['listed'], 'input')} that signoff's report.json lists by hash,"
    if built:
        text += f" {len(built)} are built and not committed ({path_list(built)}),"
    if differing:
        verb = "differs" if len(differing) == 1 else "differ"
        text += f" and {len(differing)} {verb} from the commit ({path_list(differing)})."
    else:
        text += " and every committed one equals the file in the commit."
    return text


def place(folder, root):
    folder = Path(folder).resolve()
    return str(folder.relative_to(root.resolve())) if folder.is_relative_to(root.resolve()) else str(folder)


def run_rows(runs, root):
    rows = []
    for label, run in runs:
        entry = run.record
        verdict = run.report.get("verdict")
        failed = [name for name, check in run.report.get("checks", {}).items() if check.get("status") in ("fail", "error")]
        outcome = f"SIGNOFF {verdict}" if verdict else f"not a sign-off, exit status {entry['exit_status']}"
        if failed:
            outcome += f" ({', '.join(failed)} failed)"
        rows.append([label, f"`{entry['command']}`", f"`{short(entry['commit'])}`", entry["started"],
                     outcome, f"`{place(run.folder, root)}`"])
    return table(["run", "command", "commit", "started (UTC)", "outcome", "folder"], rows)


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines


def corner_rows(corners):
    rows = []
    for corner in corners:
        params = corner.get("params", {})
        rows.append([corner["name"], corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}",
                     corner.get("res", "nominal"), f"{params['vddl']:g}" if "vddl" in params else ""])
    if not any(row[-1] for row in rows):
        return [row[:-1] for row in rows], ["corner", "process", "vdd (V)", "temp (C)", "res and cap"]
    return rows, ["corner", "process", "vdd (V)", "temp (C)", "res and cap", "vddl (V)"]


def render(root, cell, pins, corners, lines, extracted, schematic, images, conditions, sections=(), studies=()):
    command = f"python -m orogen_analog.datasheet {cell}"
    text = [f"# {cell} datasheet", "", ABOUT[cell], "",
            f"This file is generated by `{command}` (`src/orogen_analog/datasheet.py`) from signoff's "
            f"`spec/values.csv`, `spec/table.md` and run logs of the runs named under Runs. Do not edit it.", ""]

    text += ["## Pins", ""]
    text += table(["pin", "direction", "role"], [[f"`{pin}`", direction, role] for pin, direction, role in pins])
    text += ["", "The pins are listed in the order of the `.subckt` line of " f"`cells/{cell}.spice`.", ""]

    text += ["## Conditions", ""]
    text += conditions
    corner_table, header = corner_rows(corners)
    text += ["Every row is run at every corner below unless it names its own corners. Mismatch rows are sampled "
             "at the corners that their limits file names.", ""]
    text += table(header, corner_table)
    text += [""]

    text += ["## Specification", "",
             "The extracted column is run A, on the netlists extracted from the layout, and its status is "
             "signoff's verdict on the row. The schematic column is run B, on the schematic netlist, and is "
             "printed only. Each figure is the worst over the corners or samples, with the place where it was "
             "found. The typical column is run A at tt.", ""]
    header = ["row", "about", "limit", "unit", "schematic (run B)", "typical, tt (run A)", "extracted (run A)",
              "status"]
    for title, stretch in (("Binding rows", False), ("Stretch rows", True)):
        chosen = [line for line in lines if line["stretch"] == stretch]
        if not chosen:
            continue
        text += [f"### {title}", ""]
        text += table(header, [[f"`{line['name']}`", line["about"], line["limit"], line["unit"], line["schematic"],
                                line["typical"], line["extracted"], line["status"]] for line in chosen])
        text += [""]
    text += list(sections)

    text += ["## Runs", "",
             "signoff's report.json names its inputs by hash but no commit, so every run is made through "
             "`python -m orogen_analog.datasheet record -- COMMAND`. It reads `git rev-parse HEAD` and "
             "`git status --porcelain` before and after the run and writes them, with the command and the hash "
             "of `spec/values.csv`, to `run.json` in the run folder.", ""]
    runs = (("A, extracted", extracted), ("B, schematic", schematic), *studies)
    text += run_rows(runs, root) + [""]
    for label, run in runs:
        text += [f"Run {label.split(',')[0]} was made on commit {run.record['commit']}. {tree_text(run.record)}"
                 f"{inputs_text(run.record)}", ""]

    if images:
        text += ["## Waveforms", ""]
        for title, caption, name in images:
            text += [f"![{title}]({name})", "", caption, ""]
    return "\n".join(text).rstrip() + "\n"


def iref_ua(root):
    try:
        return tomllib.loads((root / "designs" / "ota_rlcmfb.toml").read_text())["iref_ua"]
    except (FileNotFoundError, KeyError, tomllib.TOMLDecodeError) as reason:
        raise DatasheetError(f"designs/ota_rlcmfb.toml: no iref_ua ({reason})") from None


def design_load_pf(root):
    try:
        return tomllib.loads((root / "designs" / "ota_rlcmfb.toml").read_text())["cl_pf"]
    except (FileNotFoundError, KeyError, tomllib.TOMLDecodeError) as reason:
        raise DatasheetError(f"designs/ota_rlcmfb.toml: no cl_pf ({reason})") from None


def conditions_for(root, cell):
    if cell == "level_shifter":
        return ["The switching bench (`benches/switching.sp`) ramps `vdd` with `vddl` at 0 V for the power-up "
                "rows, then brings up `vddl` and pulses `in` from 0 V to `vddl`. `out` and `out_b` carry the gates "
                "of the OTA's power-down switches as kit devices, sized from `designs/ota_rlcmfb.toml`, and the "
                "extracted wiring of `en` and `en_b`.", ""]
    try:
        design = tomllib.loads((root / "designs" / "ota_rlcmfb.toml").read_text())
    except (FileNotFoundError, tomllib.TOMLDecodeError) as reason:
        raise DatasheetError(f"designs/ota_rlcmfb.toml: {reason}") from None
    bias = (f"IREF = {design['iref_ua']:g} uA from `vdd` through a bench current source into `ibias`, and "
            f"CL = {design['cl_pf']:g} pF on `vout`")
    if cell == "ota_buffer":
        return [f"The enable bench (`benches/enable.sp`) runs the buffer as a follower with {bias}. `en_1v8` is "
                f"low at the operating point, where the power-down current is read, and then rises, with `vout` "
                f"held at `vss` until that edge.", ""]
    return [f"Every bench runs with {bias}, unless a section below names another load. The inputs sit at a "
            f"common mode of vdd/2, `en` is high and `en_b` low.", ""]


# SECTIONS FROM THE BENCH LOGS

def number(value, digits=3):
    return f"{value:.{digits}g}"


def figures_of(run, bench, corners):
    """The run.log figures of a bench at each corner, in the order of the corners."""
    try:
        return figures.bench_logs(run.folder, bench, corners)
    except figures.FigureError as error:
        raise DatasheetError(str(error)) from None


def run_corners(run, bench, corners):
    """The corners, in the limits file's order, at which a run holds a run of the bench."""
    found = [corner["name"] for corner in corners if (run.folder / "spec" / bench / corner["name"]).is_dir()]
    if not found:
        raise DatasheetError(f"{run.folder} holds no run of the {bench} bench")
    return found


def load_range_section(rows, extracted, cl_pf, load_run, vout_run):
    minimum = next(row for row in rows if row["name"] == "pm")["min"]
    try:
        logs = figures.bench_logs(load_run.folder, "loopgain", [value.where for value in load_run.values
                                                                  if value.row == "pm"])
        points = figures.load_points(load_run.values, logs)
        least = figures.least_by_load(points)
        smallest = figures.smallest_stable_load(points, minimum)
    except figures.FigureError as error:
        raise DatasheetError(f"{load_run.folder}: {error}") from None
    loads = list(least)
    corners = list(dict.fromkeys(point.corner for point in points))
    # the swept run at the bench's own load must read the pm row of run A, or cload did not reach the deck
    standard = {value.where: value.value for value in extracted.values if value.row == "pm"}
    for point in points:
        if point.load_pf == cl_pf and point.corner in standard and abs(point.pm_deg - standard[point.corner]) > 0.01:
            raise DatasheetError(f"{point.corner}: run C gives pm {point.pm_deg:.4g} deg at {cl_pf:g} pF, run A "
                                 f"{standard[point.corner]:.4g} deg")
    by_place = {(point.corner, point.load_pf): point for point in points}
    text = ["## Load range", "",
            f"The loopgain bench was run with CL on `vout` set by signoff's `--at cload=...` (run C, extracted). "
            f"Each entry is the phase margin in degrees and the loop's unity-gain frequency in MHz.", ""]
    header = ["corner"] + [f"{load:g} pF" for load in loads]
    body = [[corner] + [f"{number(by_place[corner, load].pm_deg)} deg, {number(by_place[corner, load].ugf_mhz)} MHz"
                        for load in loads] for corner in corners]
    body.append(["least pm"] + [f"{number(least[load].pm_deg)} deg at {least[load].corner}" for load in loads])
    text += table(header, body) + [""]
    if load_run.record.get("exit_status"):
        text += [f"signoff exits run C with status {load_run.record['exit_status']}, because the pm row misses at "
                 f"the loads below the smallest stable one.", ""] if smallest not in (None, loads[0]) else []
    if smallest is None:
        text += [f"No load in the table keeps {minimum:g} deg at every corner of run C.", ""]
    else:
        text += [f"The smallest load in the table that keeps the pm row's {minimum:g} deg at every corner of run C, "
                 f"and above which every listed load keeps it too, is **{smallest:g} pF**. A load below it must be "
                 f"checked with the loopgain bench at that load.", ""]

    text += ["### Feedback from vo", "",
             "Feedback must be taken from `vo`, ahead of Rs. Rs and CL place the zero that gives the phase "
             "margin, so a loop closed from `vout` loses it."]
    if vout_run is not None:
        places = [value.where for value in vout_run.values if value.row == "pm"]
        logs = figures_of(vout_run, "loopgain", places)
        phases = {where: figures.figure(found, "loop_phase_ugf", where) for where, found in logs.items()}
        least, most = min(phases.values()), max(phases.values())
        text[-1] += (f" Run D breaks the loop at `vout` instead (the loopgain bench with `feedback_at_vout=1`, 2 pF), "
                     f"and there the phase at the loop's unity crossing is {number(least, 4)} to {number(most, 4)} "
                     f"deg over {len(phases)} corners, a phase margin of {number(180 + least, 3)} to "
                     f"{number(180 + most, 3)} deg, so such a follower oscillates.")
    return text + [""]


def dc_section(dc_run, corners):
    present = run_corners(dc_run, "dc_range", corners)
    logs = figures_of(dc_run, "dc_range", present)
    swings = figures_of(dc_run, "swing", present)
    supplies = {corner["name"]: corner["vdd"] for corner in corners}
    text = ["## Offset, output swing and input range", "",
            "Run E holds the dc_range and swing benches (`benches/dc_range.sp`, `benches/swing.sp`), without "
            "mismatch. The systematic offset is `vo` - `inp` of a follower at vdd/2. The output swing is `vo` open "
            "loop with `inn` at vdd/2 and `inp` 50 mV above or below it, with no DC load. The input common-mode "
            "range is the span of `inp` over which the follower's `vo` - `inp` stays within 10 mV of its value at "
            "vdd/2, each end found by halving between vdd/2 and the rail.", ""]
    body = []
    for corner in present:
        found = {**logs[corner], **swings[corner]}
        range_text = [number(found[name], 3) if name in found else "not found" for name in ("icmr_low_v", "icmr_high_v")]
        body.append([corner, f"{supplies[corner]:g}", number(figures.figure(found, "offset_mv", corner), 3),
                     number(figures.figure(found, "swing_low_v", corner) * 1e3, 3),
                     number((supplies[corner] - figures.figure(found, "swing_high_v", corner)) * 1e3, 3),
                     *range_text])
    text += table(["corner", "vdd (V)", "offset (mV)", "vo low, above vss (mV)", "vo high, below vdd (mV)",
                   "input range from (V)", "input range to (V)"], body) + [""]
    offsets = [figures.figure(logs[corner], "offset_mv", corner) for corner in present]
    text += [f"The systematic offset lies between {number(min(offsets))} and {number(max(offsets))} mV over "
             f"{len(present)} corners. Mismatch adds the `offset_sigma` row's spread."]
    limits = {corner: {"low": logs[corner].get("icmr_low_v", math.nan),
                       "headroom": supplies[corner] - logs[corner].get("icmr_high_v", math.nan),
                       "swing": max(swings[corner]["swing_low_v"], supplies[corner] - swings[corner]["swing_high_v"])}
              for corner in present}
    try:
        low, low_at = figures.extreme(limits, "low", greatest=True)
        headroom, headroom_at = figures.extreme(limits, "headroom", greatest=True)
        swing, swing_at = figures.extreme(limits, "swing", greatest=True)
    except figures.FigureError as error:
        raise DatasheetError(f"{dc_run.folder}: {error}") from None
    text[-1] += (f" At every corner the input range holds from {number(low)} V (the highest lower end, at {low_at}) "
                 f"to {number(headroom * 1e3)} mV below `vdd` (at {headroom_at}), and `vo` swings open loop to within "
                 f"{number(swing * 1e3)} mV of either rail (at {swing_at}).")
    return text + [""]


def large_step_section(run, corners):
    present = run_corners(run, "large_step", corners)
    logs = figures_of(run, "large_step", present)
    text = ["## Large step", "",
            "The large_step bench (`benches/large_step.sp`) runs the OTA as a follower of a 1 Vpp step centred on "
            "vdd/2, at 1 MHz into 2 pF, in run F (extracted). Overshoot and undershoot are taken against the level at the end of "
            "each half-period, in % of the step, and the rates between 20 % and 80 % of each edge.", ""]
    rows = (("rising edge rate", "sr_rise", False, "V/us"), ("falling edge rate", "sr_fall", False, "V/us"),
            ("overshoot after the rising edge", "overshoot_pct", True, "%"),
            ("undershoot after the falling edge", "undershoot_pct", True, "%"))
    body = []
    for about, name, greatest, unit in rows:
        try:
            worst_value, where = figures.extreme(logs, name, greatest)
        except figures.FigureError as error:
            raise DatasheetError(f"{run.folder}: {error}") from None
        typical = figures.figure(logs["tt"], name, "tt") if "tt" in logs else None
        body.append([about, f"`{name}`", unit, number(typical, 3) if typical is not None else "not run",
                     f"{number(worst_value, 3)} at {where}"])
    text += table(["figure", "printed as", "unit", "typical, tt", "worst"], body) + [""]
    return text, present


def mismatch_dip_section(root):
    path = root / "signoff" / "pending"
    if not path.is_file():
        raise DatasheetError(f"no pending list at {path}")
    listed = [line.split(None, 1) for line in path.read_text().splitlines()
              if line.startswith("mismatch:ota:pm")]
    text = ["## Phase margin under mismatch", "",
            "Mismatch lowers the phase margin below the corner figures. The `yield` row samples mismatch at the ss "
            "corners only, and `signoff/pending` holds what wider draws found:", ""]
    if not listed:
        return text[:-1] + ["`signoff/pending` lists no phase dip under mismatch.", ""]
    text += table(["pending row", "as listed"], [[f"`{key}`", words[0] if words else ""] for key, *words in listed])
    return text + [""]


def powerdown_section(root, run, cell):
    state = "`en_1v8` low, so that the level shifter drives `en` low and `en_b` high," if cell == "ota_buffer" else \
        "`en` low and `en_b` high"
    text = ["## Power-down", "",
            f"With {state} the reference path from `ibias` is open, nb, d and vbr are pulled to "
            "`vss` and node c to `vdd`, so every device of the signal path is off. `vo` and `vout` are then "
            "high-impedance, and no internal node floats. `inp` and `inn` are gates and draw no current."]
    if run is None:
        text[-1] += " The power-down current, measured on `ota_buffer`, is in `doc/ota_buffer_datasheet.md`."
        return text + [""]
    label = "G" if cell == "ota_rlcmfb" else "A"
    values = [value for value in run.values if value.row == "ioff"]
    if not values:
        raise DatasheetError(f"row ioff has no figure in {run.folder}/spec/values.csv")
    worst_value = max(values, key=lambda value: value.value)
    typical = next((value.value for value in values if value.where == "tt"), None)
    size = enable_copy_size(root)
    text[-1] += (f" The `ioff` row is {fmt(typical) + ' nA at tt and ' if typical is not None else ''}"
                 f"{fmt(worst_value.value)} nA at {worst_value.where} in run {label}, the vdd and vddl pins and the IREF "
                 f"copy together, measured on `ota_buffer` in the enable bench.")
    if cell == "ota_rlcmfb":
        return text + [""]
    text[-1] += " ioff holds with `vddl` present. With `vddl` absent the level shifter draws static current from `vdd`."
    text += ["", "### Bias source of the enable time", "",
             f"The enable bench feeds IREF = {iref_ua(root):g} uA into `ibias` from `vdd` through a small cascoded "
             f"PMOS copy ({size}) of a bench reference, in place of the 40/20 um copy of the other benches. In "
             "power-down `ibias` rises towards `vdd`, and at the `en` edge the 40/20 um copy would dump some 0.5 mA "
             "from its own nodes into nb and start the bias early. The `enable_settle` figure therefore holds for "
             "a source that hands nb no more than a trace of charge at the edge and then delivers IREF, so that "
             "IREF alone charges nb.", ""]
    return text


def enable_copy_size(root):
    path = root / "benches" / "enable.sp"
    if not path.is_file():
        raise DatasheetError(f"no enable bench at {path}")
    for line in path.read_text().splitlines():
        if line.startswith("xpout_dut "):
            return ", ".join(word.replace("=", " = ") + " um" for word in line.split()[-2:])
    raise DatasheetError(f"{path} has no IREF copy xpout_dut")


def thresholds_section(run, corners):
    present = run_corners(run, "thresholds", corners)
    logs = figures_of(run, "thresholds", present)
    logic = {corner["name"]: corner.get("params", {}).get("vddl") for corner in corners}
    text = ["## Input thresholds", "",
            "Run C holds the thresholds bench (`benches/thresholds.sp`), which ramps `in` from 0 V to `vddl` and "
            "back, 40 us each way, and reads `in` where `out` and `out_b` cross vdd/2. The latch switches at a "
            "higher input on the rising edge than on the falling one.", ""]
    names = ("in_rise_v", "in_rise_b_v", "in_fall_v", "in_fall_b_v")
    body = [[corner, f"{logic[corner]:g}" if logic[corner] is not None else ""]
            + [number(logs[corner][name], 3) if name in logs[corner] else "not found" for name in names]
            for corner in present]
    text += table(["corner", "vddl (V)", "in rising: out (V)", "in rising: out_b (V)", "in falling: out (V)",
                   "in falling: out_b (V)"], body) + [""]
    rising = {corner: max(logs[corner][name] for name in names[:2] if name in logs[corner])
              for corner in present if any(name in logs[corner] for name in names[:2])}
    falling = {corner: min(logs[corner][name] for name in names[2:] if name in logs[corner])
               for corner in present if any(name in logs[corner] for name in names[2:])}
    if rising and falling:
        high_value, high = figures.extreme({corner: {"in": value} for corner, value in rising.items()}, "in", True)
        low_value, low = figures.extreme({corner: {"in": value} for corner, value in falling.items()}, "in", False)
        text += [f"Over the {len(present)} corners a high on `in` must reach {number(high_value)} V (at {high}, "
                 f"with `vddl` at {logic[high]:g} V) and a low must fall below {number(low_value)} V (at {low}), "
                 f"plus the margin that the driving logic needs.", ""]
    return text


def switching_wave(run, corner):
    return read_wave(run.folder / "spec" / "switching" / corner / "switching.data",
                     "time", "v(vdd)", "v(vddl)", "v(in)", "v(out)", "v(out_b)")


def edge_figures(wave):
    """10 % to 90 % edge times of out and out_b and the four delays, in ns, from one switching waveform."""
    times, supply, logic = wave["time"], wave["v(vdd)"], wave["v(vddl)"]
    rise, fall, stop = SWITCHING["rise_us"] * 1e-6, SWITCHING["fall_us"] * 1e-6, SWITCHING["after_check_us"] * 1e-6
    level = supply[-1]
    low, high, half, half_in = 0.1 * level, 0.9 * level, 0.5 * level, 0.5 * logic[-1]
    middle = SWITCHING["high_check_us"] * 1e-6
    found = {
        "out rising": figures.edge_time(times, wave["v(out)"], low, high, rise, middle, True),
        "out falling": figures.edge_time(times, wave["v(out)"], low, high, fall, stop, False),
        "out_b falling": figures.edge_time(times, wave["v(out_b)"], low, high, rise, middle, False),
        "out_b rising": figures.edge_time(times, wave["v(out_b)"], low, high, fall, stop, True),
    }
    delays = [figures.delay(times, wave["v(in)"], wave["v(out)"], half_in, half, rise, middle, True, True),
              figures.delay(times, wave["v(in)"], wave["v(out_b)"], half_in, half, rise, middle, True, False),
              figures.delay(times, wave["v(in)"], wave["v(out)"], half_in, half, fall, stop, False, False),
              figures.delay(times, wave["v(in)"], wave["v(out_b)"], half_in, half, fall, stop, False, True)]
    return {name: value * 1e9 for name, value in found.items()}, max(delays) * 1e9


def edges_section(run, corners):
    """Edge times at every corner of run A, each waveform checked against the bench's own delay."""
    present = run_corners(run, "switching", corners)
    delays = {value.where: value.value for value in run.values if value.row == "delay"}
    edges = {}
    for corner in present:
        try:
            edges[corner], slowest = edge_figures(switching_wave(run, corner))
        except figures.FigureError as error:
            raise DatasheetError(f"{run.folder}/spec/switching/{corner}: {error}") from None
        # the slowest 50 % delay of the waveform must be the bench's delay_ns, or the edges were read wrongly
        if corner in delays and abs(slowest - delays[corner]) > 0.5:
            raise DatasheetError(f"{corner}: the waveform gives a delay of {slowest:.3g} ns, the bench "
                                 f"{delays[corner]:.3g} ns")
    names = list(next(iter(edges.values())))
    text = ["## Edges", "",
            "10 % to 90 % of `vdd` on each output, read from the switching bench's waveform (`switching.data`) "
            "in run A, into the rated load below. The slowest 50 % delay read from the same waveform agrees with "
            "the bench's `delay_ns` within 0.5 ns at every corner.", ""]
    body = []
    for name in names:
        slowest_value, slowest = figures.extreme(edges, name, greatest=True)
        typical = number(edges["tt"][name], 3) if "tt" in edges else "not run"
        body.append([name, typical, f"{number(slowest_value, 3)} at {slowest}"])
    text += table(["edge", "typical, tt (ns)", "slowest (ns)"], body) + [""]
    return text


def rated_load_section(root):
    path = root / "benches" / "switching.sp"
    if not path.is_file():
        raise DatasheetError(f"no switching bench at {path}")
    gates = {"out": [], "out_b": []}
    wiring = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if line.startswith("Xload_") and len(words) == 8 and words[2] in gates:
            kind = "NMOS" if "nfet" in words[5] else "PMOS"
            gates[words[2]].append(f"{kind} {words[6][2:]}/{words[7][2:]}")
        elif line.startswith("cwire_") and len(words) == 4 and words[1] in gates:
            wiring[words[1]] = words[3]
    if not all(gates.values()) or set(wiring) != set(gates):
        raise DatasheetError(f"{path}: no load on out and out_b")
    text = ["## Rated load", "",
            "The figures hold for the load of the switching bench, which is the OTA's power-down switches that "
            "each output drives in `ota_buffer`, as kit devices, plus the extracted wiring of `en` and `en_b`. A "
            "larger load slows the edges and the delay.", ""]
    body = []
    for output, devices in gates.items():
        counted = {device: devices.count(device) for device in devices}
        body.append([f"`{output}`", ", ".join(f"{count} x {device} um" for device, count in counted.items()),
                     wiring[output].replace("f", " fF")])
    text += table(["output", "gates (W/L)", "wiring"], body) + [""]
    return text


# DATASHEET

STUDIES = {
    "ota_rlcmfb": (("load", "C, load range", True), ("vout", "D, loop from vout", True), ("dc", "E, DC range", False),
                   ("step", "F, large step", False), ("powerdown", "G, power-down of ota_buffer", True)),
    "level_shifter": (("thresholds", "C, thresholds", False),),
    "ota_buffer": (),
}


def build(root, cell, extracted_folder, schematic_folder, output, draw=True, studies=None):
    """studies holds the folders of the study runs of STUDIES by name; without it those sections are left out."""
    rows, corners, cells = cell_rows(root, cell)
    pins = pin_rows(subckt_ports(root / "cells" / f"{cell}.spice", cell), cell)
    extracted = read_run(extracted_folder, "layout")
    schematic = read_run(schematic_folder, "schematic")
    lines = spec_lines(rows, cells, extracted, schematic)
    study_runs = {}
    for name, label, feeds_rows in STUDIES[cell] if studies else ():
        study_runs[name] = (label, read_run(studies[name], "layout", rows=feeds_rows))
    study = {name: run for name, (label, run) in study_runs.items()}

    sections = []
    if cell == "ota_rlcmfb":
        if "load" in study:
            sections += load_range_section(rows, extracted, design_load_pf(root), study["load"], study.get("vout"))
        if "dc" in study:
            sections += dc_section(study["dc"], corners)
        if "step" in study:
            step_lines, step_corners = large_step_section(study["step"], corners)
            sections += step_lines
        sections += mismatch_dip_section(root)
        sections += powerdown_section(root, study.get("powerdown"), cell)
    if cell == "level_shifter":
        if "thresholds" in study:
            sections += thresholds_section(study["thresholds"], corners)
        sections += edges_section(extracted, corners)
        sections += rated_load_section(root)
    if cell == "ota_buffer":
        sections += powerdown_section(root, extracted, cell)

    images = []
    stem = output.name.removesuffix(".md")
    if draw and cell == "ota_rlcmfb":
        bode = bode_corners(rows, extracted)
        plot_bode(extracted, list(bode), output.parent / f"{stem}_bode.png")
        worst_corners = " and ".join(f"{corner} (worst of `{name}`)" for corner, name in bode.items() if name)
        images.append(("Open-loop Bode plot", f"Open-loop gain and phase at `vo` in the openloop bench, run A "
                       f"(extracted), at tt, {worst_corners}.", f"{stem}_bode.png"))
        plot_step(extracted, schematic, output.parent / f"{stem}_step.png")
        images.append(("Follower step", "The slew bench at tt, the OTA as a follower of a 0.4 Vpp pulse on `inp`: "
                       "`vo` and `vout` of run A (extracted), `vout` of run B (schematic) dashed, and the current "
                       "into CL in run A.", f"{stem}_step.png"))
    if draw and cell == "level_shifter":
        plot_switching(extracted, output.parent / f"{stem}_switching.png")
        images.append(("Switching", "The switching bench at tt, run A (extracted). `vdd` ramps with `vddl` "
                       "absent, `vddl` rises, then `in` rises and falls. The lower plots show both edges.",
                       f"{stem}_switching.png"))

    if draw and "step" in study:
        worst_corner = figures.extreme(figures_of(study["step"], "large_step", step_corners), "undershoot_pct", True)[1]
        plot_large_step(study["step"], ["tt", worst_corner] if worst_corner != "tt" else ["tt"],
                        output.parent / f"{stem}_large_step.png")
        images.append(("Large step", f"The large_step bench, a 1 Vpp step of the follower, in run F at tt and at "
                       f"{worst_corner}, the corner of the greatest undershoot: `inp`, `vo` and `vout`.",
                       f"{stem}_large_step.png"))

    text = render(root, cell, pins, corners, lines, extracted, schematic, images, conditions_for(root, cell),
                  sections, [(label, run) for label, run in study_runs.values()])
    output.write_text(text)
    return output


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    root = Path.cwd()
    if argv[:1] == ["record"]:
        command = argv[2:] if argv[1:2] == ["--"] else argv[1:]
        try:
            return record(command, root)
        except DatasheetError as error:
            print(f"datasheet: {error}", file=sys.stderr)
            return 2

    parser = argparse.ArgumentParser(
        prog="python -m orogen_analog.datasheet",
        epilog="python -m orogen_analog.datasheet record -- COMMAND runs a signoff command and writes its run.json")
    parser.add_argument("cell", choices=sorted(CONFIGS))
    parser.add_argument("--extracted", type=Path, help="signoff run folder (default build/signoff/CONFIG)")
    parser.add_argument("--schematic", type=Path, help="signoff sim --schematic folder "
                                                      "(default build/signoff/CONFIG.schematic)")
    parser.add_argument("--output", type=Path, help="default doc/CELL_datasheet.md")
    parser.add_argument("--no-plots", action="store_true")
    for name in ("load", "vout", "dc", "step", "powerdown", "thresholds"):
        parser.add_argument(f"--{name}", type=Path, help=f"study run of the {name} section "
                                                          f"(default build/signoff/CONFIG.{name})")
    args = parser.parse_args(argv)
    config = CONFIGS[args.cell]
    extracted = args.extracted or root / "build" / "signoff" / config
    schematic = args.schematic or root / "build" / "signoff" / f"{config}.schematic"
    output = args.output or root / "doc" / f"{args.cell}_datasheet.md"
    defaults = {"powerdown": root / "build" / "signoff" / CONFIGS["ota_buffer"]}
    studies = {name: getattr(args, name) or defaults.get(name, root / "build" / "signoff" / f"{config}.{name}")
               for name, _, _ in STUDIES[args.cell]}
    try:
        print(build(root, args.cell, extracted, schematic, output, draw=not args.no_plots, studies=studies))
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
