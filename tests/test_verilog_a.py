import math
import re
import shutil
import subprocess
import tomllib

import pytest

from orogen_analog import model_check
from orogen_analog.model_check import ModelCheckError, Row, TOLERANCES

CELLS = ["ota_rlcmfb", "ota_buffer"]


@pytest.fixture(scope="module")
def netlist_tt(cases):
    return tomllib.loads((cases / "verilog_a" / "netlist_tt.toml").read_text())


def shifted(figures, name, sign, share):
    """The figures with one moved by share of its tolerance, up or down."""
    kind, bound, _ = TOLERANCES[name]
    moved = dict(figures)
    if kind == "relative":
        moved[name] = figures[name] * (1 + sign * share * bound)
    else:
        moved[name] = figures[name] + sign * share * bound
    return moved


# VIEWS

@pytest.mark.parametrize("cell", CELLS)
def test_model_ports_follow_the_netlist(root, cell):
    source = (root / "views" / f"{cell}.va").read_text()
    match = re.search(r"^\s*module\s+(\w+)\s*\(([^)]*)\)", source, re.M)
    assert match, f"views/{cell}.va has no module line"
    assert match.group(1) == cell
    pins = [pin.strip() for pin in match.group(2).split(",")]
    assert pins == model_check.ports(root / "cells" / f"{cell}.spice", cell)


@pytest.mark.parametrize("cell", CELLS)
def test_openvaf_compiles_the_model(root, cell, tmp_path):
    if shutil.which("openvaf") is None:
        pytest.fail("openvaf is not on PATH")
    target = tmp_path / f"{cell}.osdi"
    run = subprocess.run(["openvaf", str(root / "views" / f"{cell}.va"), "-o", str(target)],
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    assert target.stat().st_size > 0


# COMPARISON

def test_equal_figures_pass(netlist_tt):
    rows = model_check.compare(dict(netlist_tt), netlist_tt)
    assert [row.name for row in rows] == list(TOLERANCES)
    assert all(row.ok for row in rows)


@pytest.mark.parametrize("sign", [1, -1], ids=["above", "below"])
@pytest.mark.parametrize("name", list(TOLERANCES))
def test_just_inside_the_tolerance_passes(netlist_tt, name, sign):
    rows = model_check.compare(shifted(netlist_tt, name, sign, 0.98), netlist_tt)
    assert all(row.ok for row in rows)


@pytest.mark.parametrize("sign", [1, -1], ids=["above", "below"])
@pytest.mark.parametrize("name", list(TOLERANCES))
def test_just_past_the_tolerance_fails(netlist_tt, name, sign):
    rows = model_check.compare(shifted(netlist_tt, name, sign, 1.02), netlist_tt)
    assert [row.name for row in rows if not row.ok] == [name]


def test_swapped_limits_fail_on_the_peak_currents(netlist_tt):
    # As at tt after extraction: both edges within 9 %, peak currents a factor of three apart (V2).
    swapped = dict(netlist_tt, iout_pos_ua=netlist_tt["iout_neg_ua"], iout_neg_ua=netlist_tt["iout_pos_ua"])
    rows = model_check.compare(swapped, netlist_tt)
    assert [row.name for row in rows if not row.ok] == ["iout_pos_ua", "iout_neg_ua"]


@pytest.mark.parametrize("order", ["first", "second"])
def test_worst_is_the_largest_share_of_its_tolerance(order):
    small = Row("gain_db", 72.9, 72.7, 0.2, "absolute", 0.5, "dB")          # 40 %
    large = Row("ugf_mhz", 24.0, 23.3, 0.03, "relative", 0.05, "MHz")        # 60 %
    rows = [large, small] if order == "first" else [small, large]
    assert model_check.worst(rows).name == "ugf_mhz"


def test_worst_of_nothing_fails():
    with pytest.raises(ModelCheckError):
        model_check.worst([])


@pytest.mark.parametrize("case", ["missing", "garbled"])
@pytest.mark.parametrize("side", ["model", "netlist"])
def test_missing_or_garbled_figure_fails(cases, netlist_tt, case, side):
    bad = tomllib.loads((cases / "verilog_a" / f"{case}.toml").read_text())
    model, netlist = (bad, netlist_tt) if side == "model" else (netlist_tt, bad)
    with pytest.raises(ModelCheckError, match=side):
        model_check.compare(model, netlist)


@pytest.mark.parametrize("value", [math.nan, math.inf, None, True])
def test_figure_that_is_no_number_fails(netlist_tt, value):
    with pytest.raises(ModelCheckError, match="pm_deg"):
        model_check.compare(dict(netlist_tt, pm_deg=value), netlist_tt)


def test_slew_tolerance_must_stay_under_half_the_gap(netlist_tt):
    gap = netlist_tt["sr_fall"] - netlist_tt["sr_rise"]
    wide = dict(TOLERANCES, sr_rise=("absolute", 0.51 * gap, "V/us"))
    with pytest.raises(ModelCheckError, match="half"):
        model_check.compare(dict(netlist_tt), netlist_tt, wide)
    relative = dict(TOLERANCES, sr_fall=("relative", 0.01, "V/us"))
    with pytest.raises(ModelCheckError, match="half"):
        model_check.compare(dict(netlist_tt), netlist_tt, relative)


def test_deck_without_end_fails():
    with pytest.raises(ModelCheckError, match=".end"):
        model_check.with_cell("* title\nvdd vdd 0 3.3\n", ".include x.spice")


def test_speed_needs_both_runs():
    assert model_check.speed({("model", "slew"): 2.0, ("netlist", "slew"): 10.0}) == 5.0
    with pytest.raises(ModelCheckError):
        model_check.speed({("netlist", "slew"): 10.0})


# MODEL AGAINST THE EXTRACTED NETLISTS

@pytest.fixture(scope="module")
def model_rows(root, extracted, extracted_buffer, tmp_path_factory):
    out = tmp_path_factory.mktemp("model_check")
    osdi = {}
    for cell in CELLS:
        osdi[cell] = out / f"{cell}.osdi"
        run = subprocess.run(["openvaf", str(root / "views" / f"{cell}.va"), "-o", str(osdi[cell])],
                             capture_output=True, text=True, timeout=120)
        assert run.returncode == 0, run.stdout + run.stderr

    figures, seconds = model_check.run(root, {"ota_rlcmfb": extracted, "ota_buffer": extracted_buffer}, osdi,
                                       out / "runs")
    rows = model_check.compare(figures["model"], figures["netlist"])
    print(model_check.table(rows))
    print(f"slew bench run time, netlist over model: {model_check.speed(seconds):.1f}")
    return rows


def test_models_match_the_extracted_netlists(model_rows):
    failed, _, _ = model_check.verdict(model_rows)
    assert not failed, f"model and netlist differ on {', '.join(failed)}\n{model_check.table(model_rows)}"


@pytest.mark.parametrize("order", [0, 1])
def test_verdict_keeps_listed_and_unlisted_apart(netlist_tt, order):
    model = dict(netlist_tt, sr_rise=netlist_tt["sr_rise"] + 0.5, gain_db=netlist_tt["gain_db"] + 0.6)
    rows = model_check.compare(model, netlist_tt)
    if order:
        rows = rows[::-1]
    listed = {"sr_rise": "a listed miss"}
    assert model_check.verdict(rows, listed) == (["gain_db"], ["sr_rise"], [])
    assert model_check.verdict(model_check.compare(dict(netlist_tt), netlist_tt), listed) == ([], [], ["sr_rise"])
