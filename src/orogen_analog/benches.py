import tomllib
from pathlib import Path

import jinja2

from . import record

TEMPLATES = Path(__file__).parent / "templates"
TOGETHER = {"gain": "openloop.gain_db", "ugf": "openloop.ugf_mhz", "pm": "loopgain.pm_deg", "slew": "slew.sr_min"}


def environment():
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader(TEMPLATES),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )


def mirror_context(mirror):
    """Input and output of every diode-fed mirror in the array, with its drawn ratio and reference."""
    by_gate = {}
    for device in mirror.devices.values():
        by_gate.setdefault(device.gate, []).append(device)
    pairs = []
    for gate, devices in by_gate.items():
        diodes = [d for d in devices if d.drain == gate]
        outputs = [d for d in devices if d.drain != gate]
        if len(diodes) != 1 or len(outputs) != 1:
            raise record.RecordError(f"{mirror.cell}: gate net {gate} is not one diode and one output")
        diode, output = diodes[0], outputs[0]
        if diode.id_ua is None:
            raise record.RecordError(f"{mirror.cell}: {diode.name} has no reference current")
        if diode.l != output.l:
            raise record.RecordError(
                f"{mirror.cell}: {diode.name} and {output.name} differ in l, so their W ratio is not their current ratio")
        pairs.append({
            "input": diode.drain,
            "output": output.drain,
            "ratio": f"{output.w / diode.w:g}",
            "iref_ua": f"{diode.id_ua:g}",
        })
    return {"cell": mirror.cell, "ports": mirror.ports, "pairs": pairs}


def render(template, context):
    return environment().get_template(template).render(**context)


def ota_context(ota, reference=None, limits=None):
    """Cell, pins, bench reference current and load of an OTA record; the rows that 'together' needs."""
    context = {"cell": ota.cell, "ports": list(ota.ports), "iref_ua": f"{ota.iref_ua:g}", "cl_pf": f"{ota.cl_pf:g}"}
    if reference is not None:
        context["reference"] = {"cell": reference.cell, "ports": list(reference.ports)}
    if limits is not None:
        context["limits"] = limits
    return context


def together_limits(path):
    """The bounds of the rows that a mismatch sample must meet together, from the locked limits file."""
    data = tomllib.loads(Path(path).read_text())
    rows = {spec["name"]: spec for spec in data.get("spec", [])}
    bounds = {}
    for name, figure in TOGETHER.items():
        spec = rows.get(name)
        if spec is None or spec.get("figure") != figure or "min" not in spec:
            raise record.RecordError(f"{path}: row {name} with a min on {figure} is missing")
        bounds[name] = spec["min"]
    return bounds
