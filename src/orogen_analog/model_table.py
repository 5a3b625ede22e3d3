import argparse
import cmath
import math
import re
import shlex
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import datasheet, ngspice, record

LEFT_OUT = "sf_3v6_cold"
# The table has no res or cap axis, so ss devices with low passives would land on the coordinates of
# ss_2v7_hot with another Rs. Such a crossing is never fitted.
CROSSINGS = ("ss_2v7_hot_rlow",)
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
REFERENCE_VDD = 3.3
REFERENCE_CELSIUS = 27.0
ANCHOR_WEIGHT = 1e3         # the reference corner tt is held almost exactly

# BENCH LOADS, as benches/openloop.sp and benches/loopgain.sp
CL = 2e-12
RF = 100e6

# RUNS: cell -> configuration, the benches that the table reads and the figures of each
RUNS = {
    "ota_rlcmfb": ("signoff/ota.toml", {
        "openloop": ("gain_db", "ugf_mhz", "zero_mhz", "iq_ua"),
        "loopgain": ("pm_deg",),
        "slew": ("iout_pos_ua", "iout_neg_ua"),
        "mismatch_dc": ("offset_mv",),
    }),
    "ota_buffer": ("signoff/level_shifter.toml", {
        "enable": ("ioff_na", "settle_us"),
    }),
}

# QUANTITIES of each table: name, unit, whether it is fitted on a linear scale, and what it is
QUANTITIES = {
    "ota_rlcmfb": (
        ("gm", "S", False, "Kenh gm of the pair, set against the UGF"),
        ("ro", "ohm", False, "output resistance, set against the open-loop gain"),
        ("f_hf", "Hz", False, "pole above the UGF, set against the phase margin"),
        ("rs", "ohm", False, "Rs, from the zero 1/(2 pi Rs CL) of the open-loop bench"),
        ("isrc", "A", False, "peak source current at vo"),
        ("isnk", "A", False, "peak sink current at vo"),
        ("iq", "A", False, "quiescent current, IREF included"),
        ("vos", "V", True, "systematic offset, vo - inp of the follower"),
    ),
    "ota_buffer": (
        ("t_start", "s", False, "en_1v8 edge to vout settled in the enable bench"),
        ("ioff", "A", False, "vdd, vddl and the bench's IREF copy with en_1v8 low"),
    ),
}

# MODEL CONSTANTS that the small-signal solution needs, read from the model's parameter lines
CONSTANTS = ("gm_pair", "c_gs", "c_t", "c_vo", "f_ab", "f_d")

# Files that a run reads, besides benches/BENCH.sp and its configuration and limits file. A run is
# refused if one of them differed from its commit during the run, or has changed between its commit and
# HEAD. Of the configuration only the parts that reach a bench count, and of the limits file the corners.
INPUTS = {
    "ota_rlcmfb": ("cells/ota_rlcmfb.spice", "designs/ota_rlcmfb.toml", "designs/ota_rlcmfb_floorplan.toml"),
    "ota_buffer": ("cells/ota_buffer.spice", "cells/ota_rlcmfb.spice", "cells/level_shifter.spice",
                   "designs/ota_rlcmfb.toml", "designs/ota_rlcmfb_floorplan.toml", "designs/level_shifter.toml",
                   "designs/level_shifter_floorplan.toml", "designs/ota_buffer_floorplan.toml"),
}
CONFIG_PARTS = ("include", "library", "cell", "spice", "bench")
LIMITS_PARTS = ("kit", "corner")


class ModelTableError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    celsius: float


# RECORDED RUN

def table_corners(root, config):
    """The locked corners of a configuration, without the one left out."""
    settings = record.read_toml(root / config, "configuration", ModelTableError)
    if "include" not in settings:
        raise ModelTableError(f"{config} includes no limits file")
    limits = record.read_toml(root / settings["include"], "limits file", ModelTableError)
    corners = []
    for entry in limits.get("corner", []):
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
        except (KeyError, TypeError, ValueError):
            raise ModelTableError(f"{settings['include']}: garbled corner {entry!r}") from None
        if corner.process not in PROCESSES:
            raise ModelTableError(f"{settings['include']}: corner {corner.name} has process {corner.process!r}")
        corners.append(corner)
    names = [corner.name for corner in corners]
    if LEFT_OUT not in names:
        raise ModelTableError(f"{settings['include']}: no corner {LEFT_OUT} to leave out")
    if "tt" not in names:
        raise ModelTableError(f"{settings['include']}: no corner tt")
    return [corner for corner in corners if corner.name != LEFT_OUT and corner.name not in CROSSINGS]


def check_command(entry, config, benches):
    words = shlex.split(entry.get("command") or "")
    if words[:2] != ["signoff", "sim"]:
        raise ModelTableError(f"the run is not a signoff sim: {entry.get('command')!r}")
    named, options = [], {}
    rest = iter(words[2:])
    for word in rest:
        if word in ("-D", "-j", "--out", "--corner", "--samples", "--at", "--seed"):
            options[word] = next(rest, None)
        elif word.startswith("-"):
            options[word] = None
        else:
            named.append(word)
    if not named or named[0] != config:
        raise ModelTableError(f"the run is not of {config}: {entry['command']!r}")
    missing = [bench for bench in benches if bench not in named[1:]]
    if missing:
        raise ModelTableError(f"the run has no {', '.join(missing)} bench: {entry['command']!r}")
    if options.get("--samples") != "0":
        raise ModelTableError(f"the run must leave the samples out (--samples 0): {entry['command']!r}")
    other = sorted(set(options) - {"--samples", "-j", "--out"})
    if other:
        raise ModelTableError(f"the run changes its corners or netlists with {', '.join(other)}: {entry['command']!r}")


def committed_toml(root, commit, path, parts):
    """The parts of a TOML file as committed; a file that the commit lacks reads as empty."""
    shown = subprocess.run(["git", "show", f"{commit}:{path}"], cwd=root, capture_output=True, text=True)
    if shown.returncode != 0:
        return {}
    try:
        data = tomllib.loads(shown.stdout)
    except tomllib.TOMLDecodeError as reason:
        raise ModelTableError(f"{path} at {commit[:7]}: not TOML ({reason})") from None
    return {part: data.get(part) for part in parts}


def check_inputs(root, entry, cell):
    """A run whose inputs differ from its commit, or have changed on the way to HEAD, is refused."""
    config, benches = RUNS[cell]
    limits = record.read_toml(root / config, "configuration", ModelTableError).get("include", "")
    files = [*INPUTS[cell], *(f"benches/{bench}.sp" for bench in benches)]
    for key in ("differing_at_start", "differing_at_end"):
        differing = entry.get(key)
        if not isinstance(differing, dict):
            raise ModelTableError(f"the run record has no {key}")
        stale = sorted(path for path in differing if path in (*files, config, limits))
        if stale:
            raise ModelTableError(f"{', '.join(stale)} differed from commit {entry['commit']} during the run")
    commit = entry["commit"]
    ancestor = subprocess.run(["git", "merge-base", "--is-ancestor", commit, "HEAD"], cwd=root,
                              capture_output=True, text=True)
    if ancestor.returncode != 0:
        raise ModelTableError(f"the run's commit {commit} is not in the history of HEAD")
    changed = datasheet.git(root, "diff", "--name-only", commit, "HEAD", "--", *files).split()
    for path, parts in ((config, CONFIG_PARTS), (limits, LIMITS_PARTS)):
        if fitted(committed_toml(root, commit, path, parts)) != fitted(committed_toml(root, "HEAD", path, parts)):
            changed.append(f"{path} ({', '.join(parts)})")
    if changed:
        raise ModelTableError(f"{', '.join(changed)} changed between the run's commit {commit[:7]} and HEAD")


def fitted(parts):
    """The parts of a file less the crossings, which no table reads."""
    if isinstance(parts.get("corner"), list):
        parts = dict(parts, corner=[entry for entry in parts["corner"]
                                    if not isinstance(entry, dict) or entry.get("name") not in CROSSINGS])
    return parts


def run_log_figures(path):
    if not path.is_file():
        raise ModelTableError(f"no run log at {path}")
    try:
        found = ngspice.figures(path.read_text())
    except ngspice.SimulationError as error:
        raise ModelTableError(f"{path}: {error}") from None
    return {name: values[-1] for name, values in found.items()}


def row_figures(root, config):
    """Row name -> (bench, figure) of the limits file, for the cross-check against values.csv."""
    settings = record.read_toml(root / config, "configuration", ModelTableError)
    limits = record.read_toml(root / settings["include"], "limits file", ModelTableError)
    rows = {}
    for row in limits.get("spec", []) + settings.get("spec", []):
        bench, _, figure = str(row.get("figure", "")).partition(".")
        if figure and "samples" not in row:
            rows[row["name"]] = (bench, figure)
    return rows


def read_run(root, folder, cell):
    """The figures of a recorded run by corner, for the table corners only, and the run's record."""
    config, benches = RUNS[cell]
    folder = Path(folder)
    try:
        run = datasheet.read_run(folder, "layout")
    except datasheet.DatasheetError as error:
        raise ModelTableError(str(error)) from None
    entry = run.record
    if entry.get("exit_status") != 0:
        raise ModelTableError(f"{folder}: the run ended with exit status {entry.get('exit_status')}")
    check_command(entry, config, benches)
    check_inputs(root, entry, cell)

    corners = table_corners(root, config)
    figures = {}
    for corner in corners:
        found = {}
        for bench, names in benches.items():
            log = run_log_figures(folder / "spec" / bench / corner.name / "run.log")
            for name in names:
                if name not in log:
                    raise ModelTableError(f"{folder}: bench {bench} printed no {name} at {corner.name}")
                found[name] = log[name]
            found.update({f"{bench}.{name}": value for name, value in log.items()})
        figures[corner.name] = found

    # Every row of values.csv that these logs also print must agree with them.
    rows = row_figures(root, config)
    for value in run.values:
        if value.where not in figures or value.row not in rows:
            continue
        key = ".".join(rows[value.row])
        logged = figures[value.where].get(key)
        if logged is not None and abs(logged - value.value) > 1e-6 * abs(value.value) + 1e-12:
            raise ModelTableError(f"{folder}: {key} at {value.where} is {logged:g} in its log and "
                                  f"{value.value:g} in values.csv")
    return corners, figures, entry


# SMALL-SIGNAL MODEL
# The model's loop, as its Verilog-A writes it: gm/2 through M3P and gm/2 through the mirror pole
# f_d, both behind the poles f_ab and f_hf, into ro, c_vo and Rs with CL. In the follower, inn loads vo
# through c_gs into the tail node.

def va_constants(path):
    text = Path(path).read_text()
    found = {}
    for name in CONSTANTS:
        match = re.search(rf"^\s*parameter\s+real\s+{name}\s*=\s*([-+0-9.eE]+)", text, re.M)
        if not match:
            raise ModelTableError(f"{path}: no parameter {name}")
        found[name] = float(match.group(1))
    return found


def transfer(frequency, gm, ro, f_hf, rs, constants, follower=False):
    s = 2j * math.pi * frequency
    load = 1 / ro + s * constants["c_vo"] + 1 / (rs + 1 / (s * CL))
    if follower:
        share = (constants["gm_pair"] + s * constants["c_gs"]) / (
            2 * constants["gm_pair"] + s * (2 * constants["c_gs"] + constants["c_t"]))
        load += s * constants["c_gs"] * (1 - share)
    else:
        load += 1 / RF
    path = 0.5 * gm * (1 + 1 / (1 + s / (2 * math.pi * constants["f_d"])))
    return path / (1 + s / (2 * math.pi * constants["f_ab"])) / (1 + s / (2 * math.pi * f_hf)) / load


def bisect(function, low, high, steps=60):
    """A root of function between low and high, on a logarithmic scale."""
    at_low, at_high = function(low), function(high)
    if at_low == 0:
        return low
    if (at_low > 0) == (at_high > 0):
        raise ModelTableError("no root in range")
    for _ in range(steps):
        middle = math.sqrt(low * high)
        if (function(middle) > 0) == (at_low > 0):
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def unity(function):
    return bisect(lambda frequency: abs(function(frequency)) - 1, 1e4, 1e10)


def small_signal(gm, ro, f_hf, rs, constants):
    """gain_db and ugf_mhz of the open-loop bench and pm_deg of the loop-gain bench."""
    gain = 20 * math.log10(abs(transfer(1.0, gm, ro, f_hf, rs, constants)))
    ugf = unity(lambda frequency: transfer(frequency, gm, ro, f_hf, rs, constants))
    crossing = unity(lambda frequency: transfer(frequency, gm, ro, f_hf, rs, constants, follower=True))
    pm = 180 + math.degrees(cmath.phase(transfer(crossing, gm, ro, f_hf, rs, constants, follower=True)))
    return {"gain_db": gain, "ugf_mhz": ugf / 1e6, "pm_deg": pm}


def solve(gain_db, ugf_mhz, pm_deg, rs, constants):
    """gm, ro and f_hf that give the model these three figures; ro follows gm through the gain."""
    dc = 10 ** (gain_db / 20)
    least = dc / RF * 1.000001

    def resistance(gm):
        return 1 / (gm / dc - 1 / RF)

    def transconductance(f_hf):
        try:
            return bisect(lambda gm: small_signal(gm, resistance(gm), f_hf, rs, constants)["ugf_mhz"] - ugf_mhz,
                          least, 1.0, steps=45)
        except ModelTableError:
            raise ModelTableError(f"no gm gives a UGF of {ugf_mhz:g} MHz") from None

    def margin(f_hf):
        gm = transconductance(f_hf)
        return small_signal(gm, resistance(gm), f_hf, rs, constants)["pm_deg"] - pm_deg

    try:
        f_hf = bisect(margin, 3e7, 1e11, steps=40)
    except ModelTableError:
        raise ModelTableError(f"no f_hf gives a phase margin of {pm_deg:g} deg with f_d = {constants['f_d']:g} Hz; "
                              f"a higher f_d leaves more phase") from None
    gm = transconductance(f_hf)
    return gm, resistance(gm), f_hf


# PER-CORNER QUANTITIES

def quantities(cell, figures, constants=None):
    """Table quantities of one corner, from its figures."""
    if cell == "ota_buffer":
        return {"t_start": figures["settle_us"] * 1e-6, "ioff": figures["ioff_na"] * 1e-9}
    rs = 1 / (2 * math.pi * figures["zero_mhz"] * 1e6 * CL)
    gm, ro, f_hf = solve(figures["gain_db"], figures["ugf_mhz"], figures["pm_deg"], rs, constants)
    return {"gm": gm, "ro": ro, "f_hf": f_hf, "rs": rs, "isrc": figures["iout_pos_ua"] * 1e-6,
            "isnk": figures["iout_neg_ua"] * 1e-6, "iq": figures["iq_ua"] * 1e-6, "vos": figures["offset_mv"] * 1e-3}


# SEPARABLE FIT
# value = base of the process + or * f(vdd, T), with f linear in vdd and T (in the exponent for a
# positive quantity). Least squares over the table corners, with tt weighted to hold almost exactly.

@dataclass
class Fit:
    bases: dict
    k_vdd: float
    k_temp: float
    linear: bool

    def at(self, process, vdd, celsius):
        shift = self.k_vdd * (vdd - REFERENCE_VDD) + self.k_temp * (celsius - REFERENCE_CELSIUS)
        base = self.bases[process]
        return base + shift if self.linear else base * math.exp(shift)


def solve_linear(matrix, vector):
    """Gaussian elimination with partial pivoting."""
    size = len(vector)
    rows = [list(row) + [value] for row, value in zip(matrix, vector)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda index: abs(rows[index][column]))
        if abs(rows[pivot][column]) < 1e-12 * max(1.0, max(abs(value) for value in rows[pivot][:size])):
            raise ModelTableError("the corners do not determine the fit")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for index in range(size):
            if index != column:
                factor = rows[index][column] / rows[column][column]
                rows[index] = [a - factor * b for a, b in zip(rows[index], rows[column])]
    return [rows[index][size] / rows[index][index] for index in range(size)]


def fit(points, linear=False):
    """points: (corner, value) pairs. Every process of PROCESSES needs a point."""
    present = {corner.process for corner, _ in points}
    absent = [process for process in PROCESSES if process not in present]
    if absent:
        raise ModelTableError(f"no corner of process {', '.join(absent)} to fit")
    size = len(PROCESSES) + 2
    normal = [[0.0] * size for _ in range(size)]
    right = [0.0] * size
    for corner, value in points:
        if not math.isfinite(value) or (not linear and value <= 0):
            raise ModelTableError(f"{corner.name}: cannot fit the value {value!r}")
        row = [1.0 if corner.process == process else 0.0 for process in PROCESSES]
        row += [corner.vdd - REFERENCE_VDD, corner.celsius - REFERENCE_CELSIUS]
        target = value if linear else math.log(value)
        weight = ANCHOR_WEIGHT if corner.name == "tt" else 1.0
        for i in range(size):
            right[i] += weight * row[i] * target
            for j in range(size):
                normal[i][j] += weight * row[i] * row[j]
    solution = solve_linear(normal, right)
    bases = dict(zip(PROCESSES, solution[:len(PROCESSES)]))
    if not linear:
        bases = {process: math.exp(value) for process, value in bases.items()}
    return Fit(bases, solution[-2], solution[-1], linear)


# TABLE FILE

def table_text(cell, fits, entry, folder, corners):
    lines = [
        f"// Generated by python -m orogen_analog.model_table from the recorded run in {folder}; do not edit.",
        f"// Run: {entry['command']}",
        f"// Commit {entry['commit']}, spec/values.csv sha256 {entry['values_sha256']}",
        f"// Corners: {' '.join(corner.name for corner in corners)}; {LEFT_OUT} is left out of the table.",
        f"// Each entry is tt ss ff sf fs at {REFERENCE_VDD:g} V and {REFERENCE_CELSIUS:g} C, then its slopes per V of vdd "
        "and per K, of the logarithm unless the entry is linear.",
        "`ifndef TABLE_VDD",
        f"`define TABLE_VDD {REFERENCE_VDD:g}",
        f"`define TABLE_CELSIUS {REFERENCE_CELSIUS:g}",
        "`endif",
    ]
    for name, unit, linear, about in QUANTITIES[cell]:
        result = fits[name]
        values = [result.bases[process] for process in PROCESSES] + [result.k_vdd, result.k_temp]
        lines.append(f"// {about} ({unit}{', linear' if linear else ''})")
        lines.append(f"`define TABLE_{name.upper()} {', '.join(f'{value:.6e}' for value in values)}")
    return "\n".join(lines) + "\n"


def fits_over(cell, corners, per_corner):
    return {name: fit([(corner, per_corner[corner.name][name]) for corner in corners], linear)
            for name, _, linear, _ in QUANTITIES[cell]}


def build(root, folder, cell):
    """Fits of every quantity of the cell's table, the corners and the run record."""
    corners, figures, entry = read_run(root, folder, cell)
    constants = va_constants(root / "views" / "ota_rlcmfb.va") if cell == "ota_rlcmfb" else None
    per_corner = {corner.name: quantities(cell, figures[corner.name], constants) for corner in corners}
    return fits_over(cell, corners, per_corner), corners, figures, entry


# ANALYSIS
# The error that the fit leaves in each compared figure, at each table corner (in-sample), and when
# that corner is left out of the fit (leave-one-out), which is how the corner left out is predicted.
# tt holds the fit and sf has one corner, so neither is left out.

FIGURES = {
    "ota_rlcmfb": (("gain_db", "dB"), ("ugf_mhz", "%"), ("pm_deg", "deg"), ("iq_ua", "%"), ("iout_pos_ua", "%"),
                   ("iout_neg_ua", "%"), ("offset_mv", "mV")),
    "ota_buffer": (("settle_us", "%"), ("ioff_na", "%")),
}


def predicted(cell, fits, corner, constants):
    value = {name: result.at(corner.process, corner.vdd, corner.celsius) for name, result in fits.items()}
    if cell == "ota_buffer":
        return {"settle_us": value["t_start"] * 1e6, "ioff_na": value["ioff"] * 1e9}
    found = small_signal(value["gm"], value["ro"], value["f_hf"], value["rs"], constants)
    found.update(iq_ua=value["iq"] * 1e6, iout_pos_ua=value["isrc"] * 1e6, iout_neg_ua=value["isnk"] * 1e6,
                 offset_mv=value["vos"] * 1e3)
    return found


def deviation(ours, theirs, unit):
    return 100 * (ours / theirs - 1) if unit == "%" else ours - theirs


def analysis(root, folder, cell):
    """Lines of a table: corner, then the in-sample and leave-one-out error of each figure."""
    corners, figures, _ = read_run(root, folder, cell)
    constants = va_constants(root / "views" / "ota_rlcmfb.va") if cell == "ota_rlcmfb" else None
    per_corner = {corner.name: quantities(cell, figures[corner.name], constants) for corner in corners}
    whole = fits_over(cell, corners, per_corner)
    counts = {process: sum(corner.process == process for corner in corners) for process in PROCESSES}
    names = FIGURES[cell]
    lines = ["| corner | " + " | ".join(f"{name} ({unit}) in, out" for name, unit in names) + " |",
             "|---|" + "---|" * len(names)]
    for corner in corners:
        inside = predicted(cell, whole, corner, constants)
        outside = None
        if corner.name != "tt" and counts[corner.process] > 1:
            rest = [other for other in corners if other.name != corner.name]
            outside = predicted(cell, fits_over(cell, rest, per_corner), corner, constants)
        cells = []
        for name, unit in names:
            text = f"{deviation(inside[name], figures[corner.name][name], unit):+.2f}"
            if outside:
                text += f", {deviation(outside[name], figures[corner.name][name], unit):+.2f}"
            cells.append(text)
        lines.append(f"| {corner.name} | " + " | ".join(cells) + " |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m orogen_analog.model_table",
                                     description="the corner tables of the Verilog-A models, from recorded runs")
    parser.add_argument("--ota", type=Path, default=Path("build/signoff/ota.corners"),
                        help="recorded signoff sim of signoff/ota.toml")
    parser.add_argument("--buffer", type=Path, default=Path("build/signoff/level_shifter.corners"),
                        help="recorded signoff sim of signoff/level_shifter.toml")
    parser.add_argument("--analysis", action="store_true",
                        help="print the fit's error at each corner, in-sample and left out, and write nothing")
    args = parser.parse_args(argv)
    root = Path.cwd()
    try:
        for cell, folder in (("ota_rlcmfb", args.ota), ("ota_buffer", args.buffer)):
            if args.analysis:
                print("\n".join(analysis(root, root / folder, cell)) + "\n")
                continue
            fits, corners, _, entry = build(root, root / folder, cell)
            target = root / "views" / f"{cell}_table.vams"
            target.write_text(table_text(cell, fits, entry, folder, corners))
            print(f"{target.relative_to(root)}: {len(corners)} corners of the run at {entry['commit'][:7]}")
    except (ModelTableError, record.RecordError) as error:
        print(f"model table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
