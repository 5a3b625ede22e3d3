import argparse
import csv
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from . import record

HEADER = ["row", "where", "value", "unit", "netlist"]
COLUMNS = ["row", "limit", "worst corner", "schematic", "extracted", "shift", "schematic margin", "shift / margin"]


class ShiftError(ValueError):
    pass


@dataclass(frozen=True)
class Spec:
    name: str
    minimum: float = None
    maximum: float = None
    unit: str = ""
    stretch: bool = False

    @property
    def bounded(self):
        return self.minimum is not None or self.maximum is not None

    @property
    def limit(self):
        if self.minimum is not None and self.maximum is not None:
            text = f"{self.minimum:g} to {self.maximum:g}"
        elif self.minimum is not None:
            text = f">= {self.minimum:g}"
        else:
            text = f"<= {self.maximum:g}"
        return f"{text} {self.unit}".rstrip()

    def margin(self, value):
        margins = []
        if self.minimum is not None:
            margins.append(value - self.minimum)
        if self.maximum is not None:
            margins.append(self.maximum - value)
        return min(margins)


@dataclass(frozen=True)
class Values:
    path: str
    rows: dict  # row, then corner, to every value given there


@dataclass(frozen=True)
class Shift:
    row: str
    limit: str
    corner: str
    schematic: float
    extracted: float
    shift: float
    schematic_margin: float
    extracted_margin: float
    percent: float  # None when the schematic margin is zero


# READING

def read_values(path, netlist=None):
    """Values by row and corner; with netlist given, every line must come from that netlist."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise ShiftError(f"no values file at {path}") from None
    except (OSError, UnicodeDecodeError) as reason:
        raise ShiftError(f"{path}: cannot read ({reason})") from None

    reader = csv.reader(text.splitlines(keepends=True))
    rows = {}
    try:
        if next(reader, None) != HEADER:
            raise ShiftError(f"{path}: header must be exactly {','.join(HEADER)}")
        for fields in reader:
            where = f"{path} line {reader.line_num}"
            if len(fields) != len(HEADER):
                raise ShiftError(f"{where}: {len(fields)} fields, not {len(HEADER)}")
            row, place, number, _, source = fields
            if netlist is not None and source != netlist:
                raise ShiftError(f"{where}: a value of the {source} netlist, not of the {netlist}")
            corner = place.split(",")[0].strip()
            if not row or not corner:
                raise ShiftError(f"{where}: no row or no corner")
            try:
                value = float(number)
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise ShiftError(f"{where}: value {number!r} is not a finite number")
            rows.setdefault(row, {}).setdefault(corner, []).append(value)
    except csv.Error as reason:
        raise ShiftError(f"{path} line {reader.line_num}: {reason}") from None
    return Values(str(path), rows)


def _bound(entry, key, where):
    if key not in entry:
        return None
    value = record.need(entry, key, float, where, ShiftError)
    if not math.isfinite(value):
        raise ShiftError(f"{where}: {key} must be finite, not {value}")
    return value


def read_specs(paths):
    specs = {}
    for path in paths:
        entries = record.read_toml(path, "limits file", ShiftError).get("spec")
        if not isinstance(entries, list) or not entries:
            raise ShiftError(f"{path}: no [[spec]] tables")
        for number, entry in enumerate(entries, start=1):
            if not isinstance(entry, dict):
                raise ShiftError(f"{path}: spec {number} is not a table")
            name = record.need(entry, "name", str, f"{path}: spec {number}", ShiftError)
            where = f"{path}: spec {name}"
            if name in specs:
                raise ShiftError(f"{where}: given twice")
            unit = record.need(entry, "unit", str, where, ShiftError) if "unit" in entry else ""
            stretch = entry.get("stretch", False)
            if not isinstance(stretch, bool):
                raise ShiftError(f"{where}: stretch must be true or false, not {stretch!r}")
            specs[name] = Spec(name, _bound(entry, "min", where), _bound(entry, "max", where), unit, stretch)
    return specs


def select(specs, names=None):
    if names is None:
        chosen = [spec for spec in specs.values() if spec.bounded and not spec.stretch]
        if not chosen:
            raise ShiftError("the limits files hold no binding row")
        return chosen
    chosen = []
    for name in names:
        if name not in specs:
            raise ShiftError(f"no spec named {name!r} in the limits files")
        if not specs[name].bounded:
            raise ShiftError(f"spec {name} has neither min nor max")
        chosen.append(specs[name])
    return chosen


# TABLE

def _worst(values, spec):
    """The value of least margin at each corner of one row."""
    if spec.name not in values.rows:
        raise ShiftError(f"{values.path}: no value for row {spec.name}")
    return {corner: min(found, key=spec.margin) for corner, found in values.rows[spec.name].items()}


def table(schematic_rows, extracted_rows, specs):
    shifts = []
    for spec in specs:
        before = _worst(schematic_rows, spec)
        after = _worst(extracted_rows, spec)
        for corner in [*before, *after]:
            if corner not in before or corner not in after:
                lack = extracted_rows if corner in before else schematic_rows
                raise ShiftError(f"{lack.path}: row {spec.name} has no value at corner {corner}")

        corner = min(after, key=lambda name: spec.margin(after[name]))
        schematic_margin = spec.margin(before[corner])
        extracted_margin = spec.margin(after[corner])

        # The margin change rather than the raw shift sets the sign, so a move towards the limit
        # is negative for min and max rows alike. Dividing by the magnitude keeps that true when
        # the schematic already fails.
        percent = None
        if schematic_margin:
            percent = 100 * (extracted_margin - schematic_margin) / abs(schematic_margin)
        shifts.append(Shift(spec.name, spec.limit, corner, before[corner], after[corner],
                            after[corner] - before[corner], schematic_margin, extracted_margin, percent))
    return shifts


def markdown(shifts):
    lines = ["| " + " | ".join(COLUMNS) + " |", "|---|---|---|" + "---:|" * 5]
    for shift in shifts:
        numbers = [shift.schematic, shift.extracted, shift.shift, shift.schematic_margin]
        percent = "n/a" if shift.percent is None else f"{shift.percent:.4g}%"
        cells = [shift.row, shift.limit, shift.corner, *(f"{number:.4g}" for number in numbers), percent]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="orogen_analog.shifts",
        description="Markdown table of how far each binding row moved from schematic to extracted layout.")
    parser.add_argument("--schematic", required=True, type=Path, help="spec/values.csv of the schematic run")
    parser.add_argument("--extracted", required=True, type=Path, help="spec/values.csv of the extracted run")
    parser.add_argument("--limits", required=True, type=Path, action="append",
                        help="TOML file with [[spec]] tables, may be given more than once")
    parser.add_argument("--rows", help="comma list of rows (default every binding row)")
    arguments = parser.parse_args(argv)
    try:
        names = None
        if arguments.rows is not None:
            names = [name.strip() for name in arguments.rows.split(",")]
            if not all(names):
                raise ShiftError(f"--rows {arguments.rows!r} holds an empty name")
        specs = select(read_specs(arguments.limits), names)
        shifts = table(read_values(arguments.schematic, "schematic"), read_values(arguments.extracted, "layout"), specs)
    except ShiftError as error:
        print(f"shifts: {error}", file=sys.stderr)
        return 1
    print(markdown(shifts))
    return 0


if __name__ == "__main__":
    sys.exit(main())
