import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import pdk

DUMMY = "D"


class RecordError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    code: str
    name: str
    drain: str
    gate: str
    source: str
    w: float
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
    finger_w: float
    l: float
    rows: tuple
    devices: dict

    @property
    def model(self):
        return pdk.device_model(self.kit, self.kind)

    def device_at(self, code):
        return self.devices[code]


def _need(table, key, kind, where):
    if key not in table:
        raise RecordError(f"{where}: missing {key}")
    value = table[key]
    if kind is float and isinstance(value, int) and not isinstance(value, bool):
        value = float(value)
    if not isinstance(value, kind) or isinstance(value, bool):
        raise RecordError(f"{where}: {key} must be {kind.__name__}, not {value!r}")
    return value


def _positive(value, key, where):
    if not math.isfinite(value) or value <= 0:
        raise RecordError(f"{where}: {key} must be positive, not {value}")
    return value


def _current(entry, where):
    if "id_ua" not in entry:
        return None
    return _positive(_need(entry, "id_ua", float, where), "id_ua", where)


def parse(data, where="record"):
    cell = _need(data, "cell", str, where)
    kit = _need(data, "kit", str, where)
    rules = pdk.rules(kit)
    kind = _need(data, "kind", str, where)
    pdk.device_model(kit, kind)

    ports = tuple(_need(data, "ports", list, where))
    nets = tuple(data.get("nets", []))
    known = set(ports) | set(nets)
    if len(known) != len(ports) + len(nets):
        raise RecordError(f"{where}: a net is listed twice in ports and nets")

    def net(value, role):
        if value not in known:
            raise RecordError(f"{where}: {role} is on unknown net {value!r}")
        return value

    ring = net(_need(data, "ring", str, where), "ring")
    off = net(_need(data, "off", str, where), "off rail")
    bulk = net(_need(data, "bulk", str, where), "bulk")
    finger_w = _positive(_need(data, "finger_w", float, where), "finger_w", where)
    length = _positive(_need(data, "l", float, where), "l", where)
    if length < rules["poly.1b"]:
        raise RecordError(f"{where}: l = {length} um is shorter than rule poly.1b")
    if finger_w < rules["difftap.14"]:
        raise RecordError(f"{where}: finger_w = {finger_w} um is narrower than rule difftap.14")

    rows = tuple(_need(data, "rows", list, where))
    if not 1 <= len(rows) <= 2:
        raise RecordError(f"{where}: an array has one or two rows, not {len(rows)}")
    for row in rows:
        if not isinstance(row, str) or not re.fullmatch(r"D[A-Z]+D", row) or DUMMY in row[1:-1]:
            raise RecordError(f"{where}: garbled pattern {row!r}; a row is D, device letters, D")

    table = _need(data, "devices", dict, where)
    for row in rows:
        for code in row[1:-1]:
            if code not in table:
                raise RecordError(f"{where}: pattern {row!r} names device {code}, which is not in the record")
    devices = {}
    for code, entry in table.items():
        here = f"{where}: device {code}"
        if not re.fullmatch(r"[A-Z]", code) or code == DUMMY:
            raise RecordError(f"{here}: a device code is one capital letter other than D")
        units = sum(row.count(code) for row in rows)
        if units == 0:
            raise RecordError(f"{here}: not placed in any row")
        device = Device(
            code=code,
            name=_need(entry, "name", str, here),
            drain=net(_need(entry, "drain", str, here), f"{code} drain"),
            gate=net(_need(entry, "gate", str, here), f"{code} gate"),
            source=net(_need(entry, "source", str, here), f"{code} source"),
            w=_positive(_need(entry, "w", float, here), "w", here),
            units=units,
            id_ua=_current(entry, here),
        )
        per_finger = device.w / (2 * units)
        if per_finger > finger_w + 1e-9:
            raise RecordError(
                f"{here} ({device.name}) needs {per_finger:g} um a finger, wider than its row of {finger_w:g} um")
        if per_finger < finger_w - 1e-9:
            raise RecordError(
                f"{here} ({device.name}) needs {per_finger:g} um a finger, narrower than its row of {finger_w:g} um")
        devices[code] = device
    return ArrayRecord(cell, kit, kind, ports, nets, ring, off, bulk, finger_w, length, rows, devices)


def load(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise RecordError(f"no sizing record at {path}") from None
    except tomllib.TOMLDecodeError as error:
        raise RecordError(f"{path}: not TOML ({error})") from None
    return parse(data, where=str(path))
