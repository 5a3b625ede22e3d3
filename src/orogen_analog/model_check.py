import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import benches, circuit, netlist, ngspice, record

# TOLERANCES at tt, model against the extracted netlist: (kind, bound, unit)
# The two slew rates are held to 0.45 V/us each, under half of their 1.05 V/us gap, because at vout both
# edges follow Rs CL and a model with its limits swapped still lands near both (design review V2). The
# peak currents carry the source and sink limits instead; a swap moves them by a factor of three, and the
# 30 % band allows for the 2 ns spike of the tail node on the rising edge, which the model holds only roughly.
TOLERANCES = {
    "iq_ua": ("relative", 0.02, "uA"),
    "gain_db": ("absolute", 0.5, "dB"),
    "ugf_mhz": ("relative", 0.05, "MHz"),
    "pm_deg": ("absolute", 2.0, "deg"),
    "iout_pos_ua": ("relative", 0.30, "uA"),
    "iout_neg_ua": ("relative", 0.30, "uA"),
    "sr_rise": ("absolute", 0.45, "V/us"),
    "sr_fall": ("absolute", 0.45, "V/us"),
    "offset_mv": ("absolute", 0.02, "mV"),
    "ioff_na": ("relative", 0.10, "nA"),
    "settle_us": ("relative", 0.05, "us"),
}
SLEW_PAIR = ("sr_rise", "sr_fall")

# LISTED MISSES
# A figure that the model is known to miss is printed and stands in signoff/pending, but does not fail
# the check. Once it passes, the check fails until it is taken off this list.
LISTED_MISSES = {}

# DECKS: bench, cell, figures read from it
DECKS = {
    "openloop": ("ota_rlcmfb", ("iq_ua", "gain_db", "ugf_mhz")),
    "loopgain": ("ota_rlcmfb", ("pm_deg",)),
    "slew": ("ota_rlcmfb", ("sr_rise", "sr_fall", "iout_pos_ua", "iout_neg_ua")),
    "offset": ("ota_rlcmfb", ("offset_mv",)),
    "enable": ("ota_buffer", ("ioff_na", "settle_us")),
}
CONFIGS = {"ota_rlcmfb": "signoff/ota.toml", "ota_buffer": "signoff/level_shifter.toml"}
OPTIONS = ".options klu"        # as the [spice] options of both configurations


class ModelCheckError(RuntimeError):
    pass


@dataclass
class Row:
    name: str
    model: float
    netlist: float
    error: float        # model minus netlist, relative to the netlist where the tolerance is relative
    kind: str
    bound: float
    unit: str

    @property
    def ok(self):
        return abs(self.error) <= self.bound

    @property
    def share(self):
        """The error as a share of its tolerance."""
        return abs(self.error) / self.bound


# COMPARISON

def number(figures, name, side):
    if name not in figures:
        raise ModelCheckError(f"{side}: figure {name} is missing")
    value = figures[name]
    if isinstance(value, bool):
        raise ModelCheckError(f"{side}: figure {name} is not a number: {value!r}")
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ModelCheckError(f"{side}: figure {name} is not a number: {value!r}") from None
    if not math.isfinite(value):
        raise ModelCheckError(f"{side}: figure {name} is {value}")
    return value


def compare(model, netlist, tolerances=TOLERANCES):
    """One row per toleranced figure; a missing or garbled figure on either side is an error."""
    rows = []
    for name, (kind, bound, unit) in tolerances.items():
        ours = number(model, name, "model")
        theirs = number(netlist, name, "netlist")
        if kind == "relative":
            if theirs == 0:
                raise ModelCheckError(f"netlist: figure {name} is zero, so no relative error exists")
            error = (ours - theirs) / abs(theirs)
        elif kind == "absolute":
            error = ours - theirs
        else:
            raise ModelCheckError(f"tolerance of {name} is neither relative nor absolute: {kind!r}")
        rows.append(Row(name, ours, theirs, error, kind, bound, unit))

    # The slew tolerances only mean something while they stay under half the netlist's gap.
    if all(name in tolerances for name in SLEW_PAIR):
        gap = abs(number(netlist, SLEW_PAIR[0], "netlist") - number(netlist, SLEW_PAIR[1], "netlist"))
        widest = max(tolerances[name][1] for name in SLEW_PAIR)
        if any(tolerances[name][0] != "absolute" for name in SLEW_PAIR) or widest >= gap / 2:
            raise ModelCheckError(f"the slew tolerances must be absolute and under half the netlist's gap of {gap:.3g} V/us")
    return rows


def verdict(rows, listed=LISTED_MISSES):
    """Rows that fail and are not listed, listed rows that fail, and listed rows that now pass."""
    failed = [row.name for row in rows if not row.ok and row.name not in listed]
    missed = [row.name for row in rows if not row.ok and row.name in listed]
    mended = [row.name for row in rows if row.ok and row.name in listed]
    return failed, missed, mended


def worst(rows):
    """The row that uses the largest share of its tolerance."""
    if not rows:
        raise ModelCheckError("no rows to compare")
    return max(rows, key=lambda row: row.share)


def table(rows):
    lines = ["| figure | model | netlist | error | tolerance | result |", "|---|---|---|---|---|---|"]
    for row in rows:
        if row.kind == "relative":
            error, bound = f"{100 * row.error:+.1f} %", f"{100 * row.bound:g} %"
        else:
            error, bound = f"{row.error:+.3g} {row.unit}", f"{row.bound:g} {row.unit}"
        lines.append(f"| {row.name} ({row.unit}) | {row.model:.4g} | {row.netlist:.4g} | {error} | {bound} | "
                     f"{'pass' if row.ok else 'FAIL'} |")
    return "\n".join(lines)


# DECKS

def ports(path, cell):
    return netlist.subckt_ports(path, cell, ModelCheckError)


def model_cell(cell, pins):
    """A subcircuit of the cell's name that holds the compiled model, so the bench runs unchanged."""
    return "\n".join([
        f".subckt {cell} {' '.join(pins)}",
        f"n{cell} {' '.join(pins)} {cell}_va",
        f".model {cell}_va {cell}",
        f".ends {cell}",
    ])


def with_cell(deck, lines):
    """The deck with its cell and options placed before the closing .end line."""
    body, _, last = deck.rstrip().rpartition("\n")
    if last.strip().lower() != ".end":
        raise ModelCheckError("deck does not end in .end")
    return f"{body}\n{lines}\n{OPTIONS}\n.end\n"


def corner_params(root, cell):
    """The .param lines of the tt corner of the cell's limits file, apart from vdd."""
    config = record.read_toml(root / CONFIGS[cell], "configuration", ModelCheckError)
    limits = record.read_toml(root / config["include"], "limits file", ModelCheckError)
    corners = [corner for corner in limits.get("corner", []) if corner.get("name") == "tt"]
    if len(corners) != 1:
        raise ModelCheckError(f"{config['include']}: not one corner tt")
    corner = corners[0]
    return corner.get("vdd", 3.3), corner.get("temp", 27), [f".param {name}={value:g}" for name, value in corner.get("params", {}).items()]


def bench_text(root, bench):
    if bench == "offset":
        ota = circuit.load(root / "designs" / "ota_rlcmfb.toml")
        return benches.render("offset.sp.j2", benches.ota_context(ota))
    path = root / "benches" / f"{bench}.sp"
    if not path.is_file():
        raise ModelCheckError(f"no bench at {path}")
    return path.read_text()


def decks(root, extracted, osdi):
    """Every bench twice, on the compiled model and on the extracted netlist, by (side, bench)."""
    found = {}
    for bench, (cell, _) in DECKS.items():
        pins = ports(root / "cells" / f"{cell}.spice", cell)
        vdd, temp, params = corner_params(root, cell)
        text = bench_text(root, bench)
        netlist = Path(extracted[cell])
        if not netlist.is_file():
            raise ModelCheckError(f"no extracted netlist at {netlist}")
        if ports(netlist, cell) != pins:
            raise ModelCheckError(f"{netlist}: the ports of {cell} differ from cells/{cell}.spice")
        settings = {"vdd": vdd, "temp": temp}
        found[("model", bench)] = (with_cell(text, "\n".join([model_cell(cell, pins), *params])), Path(osdi[cell]), settings)
        found[("netlist", bench)] = (with_cell(text, "\n".join([f".include {netlist.resolve()}", *params])), None, settings)
    return found


# SIMULATION

def simulate(deck, folder, osdi=None, timeout=1800, **settings):
    """ngspice on one deck in its own folder, with the OSDI file loaded before the netlist is read."""
    if shutil.which("ngspice") is None:
        raise ModelCheckError("ngspice is not on PATH")
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    init = ngspice.SPICEINIT
    if osdi is not None:
        if not osdi.is_file():
            raise ModelCheckError(f"no compiled model at {osdi}")
        init += f"osdi {osdi.resolve()}\n"
    (folder / ".spiceinit").write_text(init)
    (folder / "deck.sp").write_text(ngspice.prepare(deck, **settings))
    start = time.monotonic()
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdin=subprocess.DEVNULL, capture_output=True,
                                text=True, timeout=timeout, env={**os.environ, "OMP_NUM_THREADS": "1"})
    except subprocess.TimeoutExpired:
        raise ModelCheckError(f"ngspice ran past {timeout} s in {folder}") from None
    seconds = time.monotonic() - start
    output = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(output)
    if result.returncode != 0 or re.search(r"^\s*Error\b", output, re.M | re.I):
        raise ModelCheckError(f"ngspice failed in {folder}; see ngspice.log")
    try:
        found = ngspice.figures(output)
    except ngspice.SimulationError as error:
        raise ModelCheckError(f"{folder}: {error}") from None
    return {name: values[-1] for name, values in found.items()}, seconds


def run(root, extracted, osdi, out, jobs=2):
    """Figures of both sides, by side, and the seconds of each run, by (side, bench)."""
    work = decks(root, extracted, osdi)
    figures = {"model": {}, "netlist": {}}
    seconds = {}

    def one(key):
        deck, library, settings = work[key]
        return key, simulate(deck, Path(out) / f"{key[0]}_{key[1]}", library, **settings)

    # The netlist runs are the long ones, so they start first.
    order = sorted(work, key=lambda key: key[0] != "netlist")
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for (side, bench), (found, spent) in pool.map(one, order):
            for name in DECKS[bench][1]:
                if name not in found:
                    raise ModelCheckError(f"{side} {bench}: the deck printed no {name}")
                figures[side][name] = found[name]
            seconds[(side, bench)] = spent
    return figures, seconds


def speed(seconds, bench="slew"):
    """Run time of one bench on the netlist over the same bench on the model."""
    model, netlist = seconds.get(("model", bench)), seconds.get(("netlist", bench))
    if not model or not netlist:
        raise ModelCheckError(f"no timed {bench} run on both sides")
    return netlist / model


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m orogen_analog.model_check",
                                     description="the Verilog-A models against the extracted netlists at tt")
    parser.add_argument("--root", type=Path, default=Path.cwd())
    parser.add_argument("--osdi", type=Path, default=Path("build/osdi"))
    parser.add_argument("--extracted", type=Path, default=Path("build/extracted"))
    parser.add_argument("--out", type=Path, default=Path("build/model_check"))
    parser.add_argument("-j", "--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    root = args.root.resolve()

    cells = sorted({cell for cell, _ in DECKS.values()})
    extracted = {cell: root / args.extracted / f"{cell}.spice" for cell in cells}
    osdi = {cell: root / args.osdi / f"{cell}.osdi" for cell in cells}
    try:
        figures, seconds = run(root, extracted, osdi, root / args.out, args.jobs)
        rows = compare(figures["model"], figures["netlist"])
        ratio = speed(seconds)
    except (ModelCheckError, record.RecordError) as error:
        print(f"model check failed: {error}")
        return 1

    print(table(rows))
    print(f"slew bench: {seconds[('netlist', 'slew')]:.1f} s on the netlist, {seconds[('model', 'slew')]:.1f} s "
          f"on the model, ratio {ratio:.1f}")
    failed, missed, mended = verdict(rows)
    for name in missed:
        print(f"listed miss: {name}, {LISTED_MISSES[name]}")
    if failed:
        print(f"model and netlist differ on {', '.join(failed)}")
        return 1
    if mended:
        print(f"listed miss {', '.join(mended)} now passes; take it off LISTED_MISSES and signoff/pending")
        return 1
    top = worst([row for row in rows if row.name not in missed])
    print(f"model and netlist agree{' but for the listed misses' if missed else ''}; closest to its "
          f"tolerance is {top.name} at {100 * top.share:.0f} %")
    return 0


if __name__ == "__main__":
    sys.exit(main())
