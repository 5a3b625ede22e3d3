import re

import pytest

from orogen_analog import shifts


@pytest.fixture
def here(cases):
    return cases / "shifts"


def run(here, extracted, schematic="schematic.csv"):
    specs = shifts.select(shifts.read_specs([here / "limits.toml"]))
    results = shifts.table(shifts.read_values(here / schematic), shifts.read_values(here / extracted), specs)
    return {result.row: result for result in results}


# WORST CORNER
@pytest.mark.parametrize("extracted, row, corner, value", [
    ("ss_worst.csv", "gain", "ss", 55), ("tt_worst.csv", "gain", "tt", 55),
    ("ss_worst.csv", "iq", "ss", 11), ("tt_worst.csv", "iq", "tt", 11),
], ids=["min row, lower at ss", "min row, lower at tt", "max row, higher at ss", "max row, higher at tt"])
def test_worst_corner_follows_the_value_nearest_the_limit(here, extracted, row, corner, value):
    result = run(here, extracted)[row]
    assert (result.corner, result.extracted) == (corner, value)
    assert result.percent < 0


def test_table_lines_give_shift_against_margin(here, capsys):
    arguments = ["--schematic", here / "schematic.csv", "--extracted", here / "ss_worst.csv",
                 "--limits", here / "limits.toml"]
    assert shifts.main([str(argument) for argument in arguments]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == ("| row | limit | worst corner | schematic | extracted | shift"
                        " | schematic margin | shift / margin |")
    assert lines[2:] == ["| gain | >= 50 dB | ss | 57 | 55 | -2 | 7 | -28.57% |",
                         "| iq | <= 12 uA | ss | 10 | 11 | 1 | 2 | -50% |"]


# PAST THE LIMIT
@pytest.mark.parametrize("schematic, extracted", [("schematic.csv", "past.csv"), ("past.csv", "schematic.csv")],
                         ids=["extracted just past", "schematic just past"])
def test_row_just_past_its_limit_is_still_tabulated(here, schematic, extracted):
    results = run(here, extracted, schematic)
    assert sorted(results) == ["gain", "iq"]
    for result in results.values():
        assert result.corner == "ss"
        assert min(result.schematic_margin, result.extracted_margin) == pytest.approx(-0.01)


def test_several_values_at_one_corner_keep_the_worst(here):
    results = run(here, "several.csv")
    assert (results["gain"].corner, results["gain"].extracted) == ("ss", 55)
    assert (results["iq"].corner, results["iq"].extracted) == ("ss", 11)


# FAILURES
@pytest.mark.parametrize("schematic, extracted, message", [
    ("schematic.csv", "absent.csv", "no values file at .*absent.csv"),
    ("bad_header.csv", "ss_worst.csv", "bad_header.csv: header"),
    ("schematic.csv", "bad_value.csv", "bad_value.csv line 3: value 'sixty'"),
    ("schematic.csv", "bad_fields.csv", "bad_fields.csv line 2: 4 fields"),
    ("schematic.csv", "no_iq.csv", "no_iq.csv: no value for row iq"),
    ("schematic.csv", "no_ss.csv", "no_ss.csv: row gain has no value at corner ss"),
], ids=["missing file", "garbled header", "garbled value", "short line", "row missing from extracted",
        "corner missing from extracted"])
def test_bad_values_file_is_refused_by_name(here, schematic, extracted, message):
    with pytest.raises(shifts.ShiftError, match=message):
        run(here, extracted, schematic)


def test_command_reports_failure_on_stderr(here, capsys):
    arguments = ["--schematic", here / "schematic.csv", "--extracted", here / "ss_worst.csv",
                 "--limits", here / "absent.toml"]
    assert shifts.main([str(argument) for argument in arguments]) == 1
    assert re.match(r"shifts: no limits file at .*absent.toml$", capsys.readouterr().err)


def test_named_row_without_values_is_refused(here):
    specs = shifts.select(shifts.read_specs([here / "limits.toml"]), ["offset_sigma"])
    with pytest.raises(shifts.ShiftError, match="schematic.csv: no value for row offset_sigma"):
        shifts.table(shifts.read_values(here / "schematic.csv"), shifts.read_values(here / "ss_worst.csv"), specs)


def test_swapped_files_fail(here, capsys):
    code = shifts.main(["--schematic", str(here / "ss_worst.csv"), "--extracted", str(here / "schematic.csv"),
                        "--limits", str(here / "limits.toml")])
    assert code == 1
    assert "a value of the layout netlist, not of the schematic" in capsys.readouterr().err
