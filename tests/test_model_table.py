import csv
import json
import math
import re
import subprocess
import tomllib

import pytest

from orogen_analog import datasheet, model_table
from orogen_analog.model_table import LEFT_OUT, ModelTableError

RUNS = {"ota_rlcmfb": "run_ota.toml", "ota_buffer": "run_buffer.toml"}
ROWS = {"ota_rlcmfb": {"gain": "openloop.gain_db", "pm": "loopgain.pm_deg"},
        "ota_buffer": {"ioff": "enable.ioff_na", "enable_settle": "enable.settle_us"}}


def write_run(root, cases, folder, cell, change=None):
    """A recorded run folder as signoff and the datasheet's record leave it, from the figures of a case."""
    case = tomllib.loads((cases / "verilog_a" / RUNS[cell]).read_text())
    command = case.pop("command")
    spec = folder / "spec"
    spec.mkdir(parents=True)
    values = [datasheet.VALUES_HEADER]
    for corner, figures in case.items():
        for key, value in figures.items():
            bench, name = key.split(".")
            log = spec / bench / corner / "run.log"
            log.parent.mkdir(parents=True, exist_ok=True)
            with log.open("a") as handle:
                handle.write(f"Doing analysis at TEMP = 27.000000\n{name} = {value!r}\n")
        for row, key in ROWS[cell].items():
            values.append([row, corner, repr(figures[key]), "", "layout"])
    with (spec / "values.csv").open("w", newline="") as handle:
        csv.writer(handle).writerows(values)
    header = " | ".join(datasheet.TABLE_HEADER)
    (spec / "table.md").write_text(f"| {header} |\n|{'---|' * len(datasheet.TABLE_HEADER)}\n")
    commit = subprocess.run(["git", "rev-parse", "HEAD"], cwd=root, capture_output=True, text=True).stdout.strip()
    entry = {"command": command, "exit_status": 0, "commit": commit, "differing_at_start": {},
             "differing_at_end": {}, "values_sha256": datasheet.sha256(spec / "values.csv")}
    if change:
        change(entry, folder)
    (folder / datasheet.RECORD).write_text(json.dumps(entry))
    return folder


def defines(text):
    return [line for line in text.splitlines() if line.startswith("`define TABLE_")]


# RECORDED RUN

@pytest.mark.parametrize("cell", list(RUNS))
def test_committed_table_is_what_the_run_gives(root, cases, tmp_path, cell):
    folder = write_run(root, cases, tmp_path / "run", cell)
    fits, corners, _, entry = model_table.build(root, folder, cell)
    assert LEFT_OUT not in [corner.name for corner in corners] and len(corners) == 11
    written = model_table.table_text(cell, fits, entry, folder, corners)
    assert defines(written) == defines((root / "views" / f"{cell}_table.vams").read_text())


def test_corner_left_out_is_never_read(root, cases, tmp_path):
    folder = write_run(root, cases, tmp_path / "run", "ota_buffer")
    assert not list(folder.glob(f"spec/*/{LEFT_OUT}"))
    corners, _, _ = model_table.read_run(root, folder, "ota_buffer")
    assert LEFT_OUT not in [corner.name for corner in corners]


def drop_record(entry, folder):
    entry.clear()


def no_commit(entry, folder):
    entry["commit"] = None


def failed_run(entry, folder):
    entry["exit_status"] = 1


def values_edited(entry, folder):
    with (folder / "spec" / "values.csv").open("a") as handle:
        handle.write("ioff,tt,1.0,nA,layout\n")


def log_missing(entry, folder):
    (folder / "spec" / "enable" / "ff_2v7_hot" / "run.log").unlink()


def log_garbled(entry, folder):
    (folder / "spec" / "enable" / "ss_2v7_cold" / "run.log").write_text("ioff_na = 0.15x\nsettle_us = 13.3\n")


def log_against_values(entry, folder):
    log = folder / "spec" / "enable" / "tt" / "run.log"
    log.write_text(re.sub(r"ioff_na = \S+", "ioff_na = 0.3", log.read_text()))


def input_differed(entry, folder):
    entry["differing_at_start"] = {"cells/ota_buffer.spice": {"status": "M", "sha256": "0"}}


def other_commit(entry, folder):
    entry["commit"] = "0" * 40


@pytest.mark.parametrize("change, message", [
    (drop_record, "names no command|without a commit"),
    (no_commit, "without a commit"),
    (failed_run, "exit status 1"),
    (values_edited, "not the one"),
    (log_missing, "no run log"),
    (log_garbled, "not a number"),
    (log_against_values, "in its log and"),
    (input_differed, "cells/ota_buffer.spice differed"),
    (other_commit, "not in the history"),
])
def test_run_that_does_not_match_its_record_is_refused(root, cases, tmp_path, change, message):
    folder = write_run(root, cases, tmp_path / "run", "ota_buffer", change)
    with pytest.raises(ModelTableError, match=message):
        model_table.read_run(root, folder, "ota_buffer")


def test_missing_run_folder_is_refused(root, tmp_path):
    with pytest.raises(ModelTableError, match="no run folder"):
        model_table.read_run(root, tmp_path / "nothing", "ota_rlcmfb")


GOOD = "signoff sim signoff/ota.toml openloop loopgain slew mismatch_dc --samples 0 -j 2 --out build/x"


@pytest.mark.parametrize("command, message", [
    ("signoff run signoff/ota.toml", "not a signoff sim"),
    ("signoff sim signoff/level_shifter.toml openloop loopgain slew mismatch_dc --samples 0", "not of signoff/ota.toml"),
    ("signoff sim signoff/ota.toml openloop loopgain slew --samples 0", "no mismatch_dc bench"),
    ("signoff sim signoff/ota.toml openloop loopgain slew mismatch_dc", "leave the samples out"),
    ("signoff sim signoff/ota.toml openloop loopgain slew mismatch_dc --samples 40", "leave the samples out"),
    (GOOD + " --corner tt", "--corner"),
    (GOOD + " --schematic", "--schematic"),
    ("signoff sim signoff/ota.toml --schematic openloop loopgain slew mismatch_dc --samples 0", "--schematic"),
    (GOOD + " --seed 7", "--seed"),
    (GOOD + " --at vdd=3.0", "--at"),
])
def test_run_of_other_benches_or_corners_is_refused(command, message):
    _, benches = model_table.RUNS["ota_rlcmfb"]
    model_table.check_command({"command": GOOD}, "signoff/ota.toml", benches)
    with pytest.raises(ModelTableError, match=message):
        model_table.check_command({"command": command}, "signoff/ota.toml", benches)


CORNER = '[[corner]]\nname = "{}"\nprocess = "{}"\nvdd = {}\ntemp = {}\n'


def test_crossing_is_not_a_table_corner(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "x.toml").write_text('include = "signoff/x.limits.toml"\n')
    (tmp_path / "signoff" / "x.limits.toml").write_text(
        CORNER.format("tt", "tt", 3.3, 27) + CORNER.format(LEFT_OUT, "sf", 3.6, -40)
        + CORNER.format("ss_2v7_hot", "ss", 2.7, 125) + CORNER.format("ss_2v7_hot_rlow", "ss", 2.7, 125))
    corners = model_table.table_corners(tmp_path, "signoff/x.toml")
    assert [corner.name for corner in corners] == ["tt", "ss_2v7_hot"]


def test_limits_without_the_corner_left_out_are_refused(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "x.toml").write_text('include = "signoff/x.limits.toml"\n')
    (tmp_path / "signoff" / "x.limits.toml").write_text(
        '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 3.3\ntemp = 27\n')
    with pytest.raises(ModelTableError, match=LEFT_OUT):
        model_table.table_corners(tmp_path, "signoff/x.toml")


# SMALL-SIGNAL SOLUTION

@pytest.fixture(scope="module")
def constants(root):
    return model_table.va_constants(root / "views" / "ota_rlcmfb.va")


def test_solution_gives_back_its_figures(constants):
    rs = 8.6e3
    gm, ro, f_hf = model_table.solve(72.69, 23.32, 52.14, rs, constants)
    found = model_table.small_signal(gm, ro, f_hf, rs, constants)
    assert found["gain_db"] == pytest.approx(72.69, abs=1e-3)
    assert found["ugf_mhz"] == pytest.approx(23.32, rel=1e-4)
    assert found["pm_deg"] == pytest.approx(52.14, abs=1e-2)


def test_phase_margin_out_of_reach_is_refused(constants):
    with pytest.raises(ModelTableError, match="f_hf"):
        model_table.solve(72.69, 23.32, 80.0, 8.6e3, constants)


def test_model_without_a_constant_is_refused(tmp_path):
    (tmp_path / "x.va").write_text("parameter real gm_pair = 45.7e-6;\n")
    with pytest.raises(ModelTableError, match="c_gs"):
        model_table.va_constants(tmp_path / "x.va")


# SEPARABLE FIT

CONDITIONS = [("tt", "tt", 3.3, 27), ("tt_2v7", "tt", 2.7, 27), ("ss_2v7_hot", "ss", 2.7, 125),
              ("ss_2v7_cold", "ss", 2.7, -40), ("ff_2v7_hot", "ff", 2.7, 125), ("ff_3v6_cold", "ff", 3.6, -40),
              ("sf_2v7_hot", "sf", 2.7, 125), ("fs_3v6_cold", "fs", 3.6, -40)]
CORNERS = [model_table.Corner(*condition) for condition in CONDITIONS]
BASES = {"tt": 2.0, "ss": 1.5, "ff": 2.5, "sf": 1.8, "fs": 2.2}


@pytest.mark.parametrize("linear", [False, True], ids=["exponent", "linear"])
def test_fit_finds_a_separable_law(linear):
    law = model_table.Fit(BASES, 0.2, -0.003, linear)
    found = model_table.fit([(corner, law.at(corner.process, corner.vdd, corner.celsius)) for corner in CORNERS],
                            linear)
    assert found.k_vdd == pytest.approx(0.2) and found.k_temp == pytest.approx(-0.003)
    assert all(found.bases[process] == pytest.approx(base) for process, base in BASES.items())


def test_fit_holds_tt_and_predicts_the_corner_left_out():
    law = model_table.Fit(BASES, 0.2, -0.003, False)
    points = [(corner, law.at(corner.process, corner.vdd, corner.celsius) * (1.05 if corner.name == "ss_2v7_cold" else 1))
              for corner in CORNERS]
    found = model_table.fit(points)
    assert found.at("tt", 3.3, 27) == pytest.approx(2.0, rel=1e-3)
    assert found.at("sf", 3.6, -40) == pytest.approx(law.at("sf", 3.6, -40), rel=0.05)


def test_fit_needs_every_process():
    points = [(corner, 1.0) for corner in CORNERS if corner.process != "sf"]
    with pytest.raises(ModelTableError, match="process sf"):
        model_table.fit(points)


@pytest.mark.parametrize("value", [0.0, -1.0, math.nan])
def test_fit_refuses_a_value_it_cannot_take(value):
    points = [(corner, value if corner.name == "ff_2v7_hot" else 1.0) for corner in CORNERS]
    with pytest.raises(ModelTableError, match="ff_2v7_hot"):
        model_table.fit(points)


def test_corners_that_leave_a_slope_open_are_refused():
    same = [model_table.Corner(f"{process}_x", process, 3.3, 27) for process in BASES]
    with pytest.raises(ModelTableError, match="do not determine"):
        model_table.fit([(corner, 1.0) for corner in same])


def test_table_text_holds_each_entry_in_order():
    law = model_table.Fit(BASES, 0.2, -0.003, False)
    fits = {name: law for name, *_ in model_table.QUANTITIES["ota_buffer"]}
    entry = {"command": "signoff sim ...", "commit": "a" * 40, "values_sha256": "b" * 64}
    text = model_table.table_text("ota_buffer", fits, entry, "build/x", CORNERS)
    assert text.startswith("// Generated by python -m orogen_analog.model_table")
    line = next(line for line in defines(text) if line.startswith("`define TABLE_IOFF "))
    values = [float(word) for word in line.split(" ", 2)[2].split(", ")]
    assert values == pytest.approx([2.0, 1.5, 2.5, 1.8, 2.2, 0.2, -0.003])


# INPUTS BETWEEN THE RUN'S COMMIT AND HEAD

def git(folder, *words):
    run = subprocess.run(["git", "-c", "user.name=test", "-c", "user.email=test@example.invalid", *words], cwd=folder,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    return run.stdout.strip()


@pytest.fixture
def history(tmp_path):
    """A small repository with the files that a run of signoff/ota.toml reads, committed once."""
    files = {
        "signoff/ota.toml": 'include = "signoff/ota.limits.toml"\n[spice]\noptions = "klu"\n'
                            '[[bench]]\nname = "openloop"\ndeck = "benches/openloop.sp"\n',
        "signoff/ota.limits.toml": '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 3.3\ntemp = 27\n',
        "cells/ota_rlcmfb.spice": ".subckt ota_rlcmfb a b\n.ends\n",
        "designs/ota_rlcmfb.toml": "cell = 'ota_rlcmfb'\n",
        "designs/ota_rlcmfb_floorplan.toml": "rows = 1\n",
    }
    files.update({f"benches/{bench}.sp": f"* {bench}\n.end\n" for bench in model_table.RUNS["ota_rlcmfb"][1]})
    for path, text in files.items():
        (tmp_path / path).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / path).write_text(text)
    git(tmp_path, "init", "-q")
    git(tmp_path, "add", ".")
    git(tmp_path, "commit", "-q", "-m", "run")
    return tmp_path, {"commit": git(tmp_path, "rev-parse", "HEAD"), "differing_at_start": {}, "differing_at_end": {}}


def commit_change(folder, path, text):
    (folder / path).write_text((folder / path).read_text() + text)
    git(folder, "commit", "-q", "-am", "change")


def test_unchanged_inputs_pass(history):
    folder, entry = history
    commit_change(folder, "signoff/ota.toml", '[[fault]]\nname = "x"\npatch = "x.patch"\nfails = "lvs"\n')
    model_table.check_inputs(folder, entry, "ota_rlcmfb")


def test_crossing_added_since_the_run_passes(history):
    folder, entry = history
    commit_change(folder, "signoff/ota.limits.toml", CORNER.format("ss_2v7_hot_rlow", "ss", 2.7, 125))
    model_table.check_inputs(folder, entry, "ota_rlcmfb")


@pytest.mark.parametrize("path, text", [
    ("signoff/ota.toml", '[[bench]]\nname = "noise"\ndeck = "benches/noise.sp"\n'),
    ("signoff/ota.limits.toml", '[[corner]]\nname = "ss"\nprocess = "ss"\nvdd = 2.7\ntemp = -40\n'),
    ("signoff/ota.limits.toml", '[[corner]]\nname = "ss_2v7_hot_rlow"\nprocess = "ss"\nvdd = 2.7\ntemp = -40\n'
                                '[[corner]]\nname = "ss_2v7_hot_rlow_2"\nprocess = "ss"\nvdd = 2.7\ntemp = 125\n'),
    ("cells/ota_rlcmfb.spice", "* changed\n"),
    ("benches/slew.sp", "* changed\n"),
])
def test_inputs_changed_since_the_run_are_refused(history, path, text):
    folder, entry = history
    commit_change(folder, path, text)
    with pytest.raises(ModelTableError, match=re.escape(path)):
        model_table.check_inputs(folder, entry, "ota_rlcmfb")
