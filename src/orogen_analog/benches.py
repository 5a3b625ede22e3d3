from pathlib import Path

import jinja2

from . import record

TEMPLATES = Path(__file__).parent / "templates"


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
        pairs.append({
            "input": diode.drain,
            "output": output.drain,
            "ratio": f"{output.w / diode.w:g}",
            "iref_ua": f"{diode.id_ua:g}",
        })
    return {"cell": mirror.cell, "ports": mirror.ports, "pairs": pairs}


def render(template, context):
    return environment().get_template(template).render(**context)
