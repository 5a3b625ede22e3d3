import re
from dataclasses import dataclass

from . import pdk, record

MOS_KINDS = ("nmos", "pmos", "nmos_1v8", "pmos_1v8")


class CircuitError(ValueError):
    pass


@dataclass(frozen=True)
class Transistor:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    bulk: str
    w: float
    l: float
    finger_w: float
    id_ua: float = None

    @property
    def fingers(self):
        return round(self.w / self.finger_w)


@dataclass(frozen=True)
class Resistor:
    name: str
    kind: str
    ends: tuple
    body: str
    w: float
    l: float


@dataclass(frozen=True)
class Circuit:
    cell: str
    kit: str
    ports: tuple
    iref_ua: float
    cl_pf: float
    devices: dict
    resistors: dict
    analysis: dict

    def model(self, kind):
        return pdk.device_model(self.kit, kind)


def _need(table, key, kind, where):
    return record.need(table, key, kind, where, CircuitError)


def _positive(table, key, where):
    return record.positive(_need(table, key, float, where), key, where, CircuitError)


def _name(value, where):
    if not re.fullmatch(r"[A-Za-z][A-Za-z0-9_]*", value):
        raise CircuitError(f"{where}: {value!r} is not a device or net name")
    return value


def parse(data, where="record"):
    cell = _name(_need(data, "cell", str, where), where)
    kit = _need(data, "kit", str, where)
    pdk.rules(kit)
    ports = tuple(_name(port, where) for port in _need(data, "ports", list, where))
    if len(set(ports)) != len(ports):
        raise CircuitError(f"{where}: a port is listed twice")
    # an OTA's bench reference current and load; a level shifter has neither
    iref = _positive(data, "iref_ua", where) if "iref_ua" in data else None
    cl = _positive(data, "cl_pf", where) if "cl_pf" in data else None

    devices = {}
    for entry in _need(data, "device", list, where):
        here = f"{where}: device {entry.get('name', '?')}"
        name = _name(_need(entry, "name", str, here), here)
        kind = _need(entry, "kind", str, here)
        if kind not in MOS_KINDS:
            raise CircuitError(f"{here}: kind {kind!r} is not one of {', '.join(MOS_KINDS)}")
        pdk.device_model(kit, kind)
        device = Transistor(
            name=name, kind=kind,
            drain=_name(_need(entry, "drain", str, here), here),
            gate=_name(_need(entry, "gate", str, here), here),
            source=_name(_need(entry, "source", str, here), here),
            bulk=_name(_need(entry, "bulk", str, here), here),
            w=_positive(entry, "w", here), l=_positive(entry, "l", here),
            finger_w=_positive(entry, "finger_w", here),
            id_ua=_positive(entry, "id_ua", here) if "id_ua" in entry else None,
        )
        fingers = device.w / device.finger_w
        if abs(fingers - round(fingers)) > 1e-6 or round(fingers) % 2:
            raise CircuitError(f"{here}: w = {device.w:g} um is not a whole number of two-finger units of {device.finger_w:g} um")
        if name in devices:
            raise CircuitError(f"{here}: name used twice")
        devices[name] = device

    resistors = {}
    for entry in data.get("resistor", []):
        here = f"{where}: resistor {entry.get('name', '?')}"
        name = _name(_need(entry, "name", str, here), here)
        kind = _need(entry, "kind", str, here)
        pdk.resistor(kit, kind)
        ends = tuple(_name(end, here) for end in _need(entry, "ends", list, here))
        if len(ends) != 2:
            raise CircuitError(f"{here}: a resistor has two ends, not {len(ends)}")
        resistors[name] = Resistor(name, kind, ends, _name(_need(entry, "body", str, here), here),
                                   _positive(entry, "w", here), _positive(entry, "l", here))
    if set(devices) & set(resistors):
        raise CircuitError(f"{where}: a resistor and a transistor share a name")

    nets = {net for device in devices.values() for net in (device.drain, device.gate, device.source, device.bulk)}
    nets |= {net for resistor in resistors.values() for net in (*resistor.ends, resistor.body)}
    for port in ports:
        if port not in nets:
            raise CircuitError(f"{where}: port {port} reaches no device")
    analysis = data.get("analysis", {})
    if not isinstance(analysis, dict):
        raise CircuitError(f"{where}: analysis must be a table")
    return Circuit(cell, kit, ports, iref, cl, devices, resistors, analysis)


def load(path):
    return parse(record.read_toml(path, error=CircuitError), where=str(path))


# NETLIST
def finger_lines(circuit, device):
    model = circuit.model(device.kind)
    return [f"X{device.name}_{finger} {device.drain} {device.gate} {device.source} {device.bulk} "
            f"{model} W={device.finger_w:g} L={device.l:g}" for finger in range(1, device.fingers + 1)]


def netlist(circuit, source, dummies=(), floorplan=None):
    """One line a finger, named after the device and finger, so that no instance carries m.

    The dummies of the arrays that the floorplan places follow the devices, because LVS keeps them.
    """
    origin = f"{source} and the dummies of {floorplan}" if floorplan else source
    lines = [f"* Generated by orogen_analog.circuit from {origin}; do not edit.",
             f".subckt {circuit.cell} {' '.join(circuit.ports)}"]
    for device in circuit.devices.values():
        lines += finger_lines(circuit, device)
    for resistor in circuit.resistors.values():
        lines.append(f"X{resistor.name} {resistor.ends[0]} {resistor.ends[1]} {resistor.body} "
                     f"{circuit.model(resistor.kind)} W={resistor.w:g} L={resistor.l:g}")
    lines += list(dummies)
    lines.append(f".ends {circuit.cell}")
    return "\n".join(lines) + "\n"


# TOML
def _value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, float):
        return f"{value:.6g}" if "." in f"{value:.6g}" or "e" in f"{value:.6g}" else f"{value:.6g}.0"
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(_value(item) for item in value) + "]"
    return str(value)


def dumps(data, header):
    """TOML of a sizing record: scalars first, then [[device]], [[resistor]] and [analysis.CORNER] tables."""
    lines = [f"# {line}" for line in header.splitlines()]
    for key, value in data.items():
        if not isinstance(value, (dict, list)) or (isinstance(value, list) and not any(isinstance(v, dict) for v in value)):
            lines.append(f"{key} = {_value(value)}")
    for key in ("device", "resistor"):
        for entry in data.get(key, []):
            lines += ["", f"[[{key}]]"] + [f"{name} = {_value(value)}" for name, value in entry.items()]
    for corner, figures in data.get("analysis", {}).items():
        lines += ["", f"[analysis.{corner}]"] + [f"{name} = {_value(value)}" for name, value in figures.items()]
    return "\n".join(lines) + "\n"
