import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import pdk

DUMMY = "D"
MAX_ROWS = 6


class RecordError(ValueError):
    pass


@dataclass(frozen=True)
class Row:
    pattern: str
    l: float
    finger_w: float
    align: str = "centre"


@dataclass(frozen=True)
class Device:
    code: str
    name: str
    drain: str
    gate: str
    source: str
    w: float
    l: float
    finger_w: float
    units: int
    id_ua: float = None


@dataclass(frozen=True)
class ArrayRecord:
    cell: str
    kit: str
    kind: str
    ports: tuple
    nets: tuple
    ring: str
    off: str
    bulk: str
    rows: tuple
    devices: dict
    exits: dict
    centroid: tuple = ()    # device codes that share one centre in two dimensions

    @property
    def model(self):
        return pdk.device_model(self.kit, self.kind)

    def device_at(self, code):
        return self.devices[code]


def need(table, key, kind, where, error=None):
    """table[key] as kind, an int taken as a float; error is the exception class to raise."""
    error = error or RecordError
    if key not in table:
        raise error(f"{where}: missing {key}")
    value = table[key]
    if kind is float and isinstance(value, int) and not isinstance(value, bool):
        value = float(value)
    if not isinstance(value, kind) or isinstance(value, bool):
        raise error(f"{where}: {key} must be {kind.__name__}, not {value!r}")
    return value


def positive(value, key, where, error=None):
    if not math.isfinite(value) or value <= 0:
        raise (error or RecordError)(f"{where}: {key} must be positive, not {value:g}")
    return value




def _current(entry, where):
    if "id_ua" not in entry:
        return None
    return positive(need(entry, "id_ua", float, where), "id_ua", where)


def parse(data, where="record"):
    cell = need(data, "cell", str, where)
    kit = need(data, "kit", str, where)
    rules = pdk.rules(kit)
    kind = need(data, "kind", str, where)
    pdk.device_model(kit, kind)
    if kind not in pdk.MOS:
        raise RecordError(f"{where}: an array holds one of {', '.join(pdk.MOS)}, not {kind}")

    ports = tuple(need(data, "ports", list, where))
    nets = tuple(data.get("nets", []))
    known = set(ports) | set(nets)
    if len(known) != len(ports) + len(nets):
        raise RecordError(f"{where}: a net is listed twice in ports and nets")

    def net(value, role):
        if value not in known:
            raise RecordError(f"{where}: {role} is on unknown net {value!r}")
        return value

    ring = net(need(data, "ring", str, where), "ring")
    off = net(need(data, "off", str, where), "off rail")
    bulk = net(need(data, "bulk", str, where), "bulk")
    rows = _rows(data, rules, pdk.MOS[kind], where)

    table = need(data, "devices", dict, where)
    for row in rows:
        for code in row.pattern[1:-1].replace(DUMMY, ""):
            if code not in table:
                raise RecordError(f"{where}: pattern {row.pattern!r} names device {code}, which is not in the record")
    devices = {}
    for code, entry in table.items():
        here = f"{where}: device {code}"
        if not re.fullmatch(r"[A-Z]", code) or code == DUMMY:
            raise RecordError(f"{here}: a device code is one capital letter other than D")
        placed = [index for index, row in enumerate(rows) if code in row.pattern]
        if not placed:
            raise RecordError(f"{here}: not placed in any row")
        name = need(entry, "name", str, here)
        first = rows[placed[0]]
        for index in placed[1:]:
            if (rows[index].l, rows[index].finger_w) != (first.l, first.finger_w):
                raise RecordError(
                    f"{here} ({name}) is placed in rows {placed[0]} and {index}, which differ in l or finger_w, "
                    f"so its fingers would not all be alike")
        device = Device(
            code=code,
            name=name,
            drain=net(need(entry, "drain", str, here), f"{code} drain"),
            gate=net(need(entry, "gate", str, here), f"{code} gate"),
            source=net(need(entry, "source", str, here), f"{code} source"),
            w=positive(need(entry, "w", float, here), "w", here),
            l=first.l,
            finger_w=first.finger_w,
            units=sum(row.pattern.count(code) for row in rows),
            id_ua=_current(entry, here),
        )
        per_finger = device.w / (2 * device.units)
        if per_finger > device.finger_w + 1e-9:
            raise RecordError(
                f"{here} ({device.name}) needs {per_finger:g} um a finger, wider than its row of {device.finger_w:g} um")
        if per_finger < device.finger_w - 1e-9:
            raise RecordError(
                f"{here} ({device.name}) needs {per_finger:g} um a finger, narrower than its row of {device.finger_w:g} um")
        devices[code] = device
    exits = _exits(data, ports, ring, where)
    centroid = _centroid(data, devices, where)
    return ArrayRecord(cell, kit, kind, ports, nets, ring, off, bulk, rows, devices, exits, centroid)


def _centroid(data, devices, where):
    codes = data.get("centroid", [])
    if not isinstance(codes, list) or not all(isinstance(code, str) for code in codes):
        raise RecordError(f"{where}: centroid must be a list of device codes")
    for code in codes:
        if code not in devices:
            raise RecordError(f"{where}: centroid names device {code!r}, which is not in the record")
    if len(set(codes)) != len(codes):
        raise RecordError(f"{where}: centroid names a device twice")
    return tuple(codes)


def _exits(data, ports, ring, where):
    """Side of the array where each port's tracks end; a port not listed reaches both sides."""
    exits = data.get("exits", {})
    if not isinstance(exits, dict):
        raise RecordError(f"{where}: exits must be a table of port = side")
    for port, side in exits.items():
        if port not in ports or port == ring:
            raise RecordError(f"{where}: exit given for {port!r}, which is not a port off the ring")
        if side not in ("left", "right"):
            raise RecordError(f"{where}: exit of {port} is {side!r}, not left or right")
    return {port: exits.get(port, "both") for port in ports}


def _rows(data, rules, mos, where):
    """Rows as `rows = [patterns]` or as `[[row]]` tables; a top-level l or finger_w is the default of every row."""
    if "rows" in data and "row" in data:
        raise RecordError(f"{where}: give the rows as rows or as [[row]] tables, not both")
    if "row" in data:
        tables = need(data, "row", list, where)
        if not all(isinstance(table, dict) for table in tables):
            raise RecordError(f"{where}: each [[row]] is a table with pattern, l and finger_w")
    else:
        tables = [{"pattern": pattern} for pattern in need(data, "rows", list, where)]
    if not 1 <= len(tables) <= MAX_ROWS:
        raise RecordError(f"{where}: an array has one to {MAX_ROWS} rows, not {len(tables)}")

    rows = []
    for index, table in enumerate(tables):
        here = f"{where}: row {index}"
        unknown = set(table) - {"pattern", "l", "finger_w", "align"}
        if unknown:
            raise RecordError(f"{here}: unknown key {sorted(unknown)[0]!r}; a row has pattern, l, finger_w and align")
        if "pattern" not in table:
            raise RecordError(f"{here}: missing pattern")
        pattern = table["pattern"]
        if not isinstance(pattern, str) or not re.fullmatch(r"D[A-Z]+D", pattern) or DUMMY * 2 in pattern:
            raise RecordError(
                f"{where}: garbled pattern {pattern!r}; a row is D, device letters with single inner dummies, D")
        values = {}
        for key in ("l", "finger_w"):
            if key in table:
                source = table
            elif key in data:
                source = data
            else:
                raise RecordError(f"{here} ({pattern}): missing {key}, neither in the row nor as a top-level default")
            values[key] = positive(need(source, key, float, here), key, here)
        if values["l"] < rules[mos.length]:
            raise RecordError(f"{here} ({pattern}): l = {values['l']} um is shorter than rule {mos.length}")
        if values["finger_w"] < rules[mos.width]:
            raise RecordError(f"{here} ({pattern}): finger_w = {values['finger_w']} um is narrower than rule {mos.width}")
        align = table.get("align", "centre")
        if align not in ("left", "centre", "right"):
            raise RecordError(f"{here} ({pattern}): align is left, centre or right, not {align!r}")
        rows.append(Row(pattern, values["l"], values["finger_w"], align))
    return tuple(rows)


def read_toml(path, what="sizing record", error=None):
    error = error or RecordError
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise error(f"no {what} at {path}") from None
    except tomllib.TOMLDecodeError as reason:
        raise error(f"{path}: not TOML ({reason})") from None


def load(path):
    return parse(read_toml(path), where=str(path))
