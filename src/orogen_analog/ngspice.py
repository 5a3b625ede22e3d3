import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from .pdk import kit_file

FIGURE = re.compile(r"^\s*([A-Za-z_][\w().]*)\s*=\s*(\S+)\s*$")
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


class SimulationError(RuntimeError):
    pass


def header(corner="tt", vdd=3.3, temp=27, includes=()):
    lines = [f".lib {kit_file('libs.tech/combined/sky130.lib.spice', 'model library')} {corner}", f".param vdd={vdd:g}", f".temp {temp:g}"]
    lines += [f".include {Path(path).resolve()}" for path in includes]
    return "\n".join(lines) + "\n"


def prepare(deck, **settings):
    """Put the corner header under the deck's title line."""
    title, _, body = deck.partition("\n")
    return f"{title}\n{header(**settings)}{body}"


def figures(text):
    """Every 'name = number' line of ngspice's output, as name -> list of floats."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise SimulationError(f"figure {name} is not a number: {value!r}") from None
        if not math.isfinite(number):
            raise SimulationError(f"figure {name} is {value}")
        found.setdefault(name, []).append(number)
    return found


def run(deck, folder, timeout=600, **settings):
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(prepare(deck, **settings))
    result = subprocess.run(
        ["ngspice", "-b", "deck.sp"], cwd=folder, stdin=subprocess.DEVNULL,
        capture_output=True, text=True, timeout=timeout, env={**os.environ, "OMP_NUM_THREADS": "1"},
    )
    output = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(output)
    if result.returncode != 0 or re.search(r"^\s*Error\b", output, re.M | re.I):
        raise SimulationError(f"ngspice failed in {folder}; see ngspice.log")
    return figures(output)
